// reports an error but finishes normally
module error;
    initial begin
        $error("a parameter is missing");
        $display("failures = 0");
        $finish;
    end
endmodule
