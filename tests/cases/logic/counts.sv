// prints a known count
module counts;
    initial begin
        $display("FAIL at 1.000 ns: a made-up failure");
        $display("failures = 3");
        $finish;
    end
endmodule
