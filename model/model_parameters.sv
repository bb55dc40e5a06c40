// Parameter file of the converter model: one "name value" pair a line
`timescale 1ns/1ps

package model_parameters;

    // Every lookup reads the whole file, so a repeated name or a line that
    // does not parse stops the run wherever it sits.
    function automatic real lookup(input string name);
        string file, line, key, extra;
        integer handle, fields, hits, number;
        real value, found;

        if (!$value$plusargs("parameters=%s", file))
            $fatal(1, "model: no +parameters=FILE given");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", file);

        hits = 0;
        number = 0;
        found = 0.0;
        while ($fgets(line, handle) > 0) begin
            number++;
            key = "";
            fields = $sscanf(line, "%s %s %s", key, extra, extra);
            if (fields <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;
            if (fields != 2 || $sscanf(line, "%s %f", key, value) != 2)
                $fatal(1, "model: %s line %0d does not read as a name and a number: %s", file, number, line);
            if (key == name) begin
                found = value;
                hits++;
            end
        end
        $fclose(handle);

        if (hits != 1)
            $fatal(1, "model: %s holds %0d values of %s, not one", file, hits, name);
        return found;
    endfunction

    function automatic real indexed(input string name, input integer index);
        return lookup($sformatf("%s_%0d", name, index));
    endfunction

endpackage
