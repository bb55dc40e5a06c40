// Converts a list of points on the model, one conversion each
`timescale 1ns/1ps

module conversions;

    real        vin, vin_slope, period_ns;
    logic       clk, rst_n, pd;
    logic [5:0] trim;
    logic [9:0] code;
    logic       done;

    string  points_file, codes_file;
    integer points, codes, count, fields, trim_value;

    sar_adc_model adc (
        .vin       (vin),
        .vin_slope (vin_slope),
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .trim      (trim),
        .code      (code),
        .done      (done)
    );

    // point file line: TRIM vin/V slope/(V/s)
    function automatic logic next_point();
        integer fields;
        fields = $fscanf(points, "%d %f %f\n", trim_value, vin, vin_slope);
        if (fields == -1)
            return 1'b0;
        if (fields != 3 || trim_value < 0 || trim_value > 63)
            $fatal(1, "conversions: point %0d of %s does not read as TRIM, vin and slope", count + 1, points_file);
        trim = trim_value[5:0];
        return 1'b1;
    endfunction

    initial begin
        if (!$value$plusargs("points=%s", points_file) || !$value$plusargs("codes=%s", codes_file))
            $fatal(1, "conversions: give +points=FILE and +codes=FILE");
        points = $fopen(points_file, "r");
        codes = $fopen(codes_file, "w");
        if (points == 0 || codes == 0)
            $fatal(1, "conversions: cannot open %s or %s", points_file, codes_file);
        period_ns = 1e9 / (16.0 * model_parameters::lookup("sample_rate"));

        count = 0;
        clk = 1'b0;
        pd = 1'b0;
        rst_n = 1'b0;
        if (!next_point())
            $fatal(1, "conversions: %s holds no point", points_file);
        #(period_ns) rst_n = 1'b1;

        forever begin
            @(posedge done);
            $fdisplay(codes, "%0d", code);
            count++;
            if (!next_point()) begin
                $fclose(codes);
                $display("conversions = %0d", count);
                $finish;
            end
        end
    end

    initial begin
        #1;
        forever #(period_ns / 2.0) clk = !clk;
    end

endmodule
