// a syntax error
module does_not_compile;
    initial begin
        $display("failures = 0")
    end
endmodule
