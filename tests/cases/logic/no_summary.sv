// ends without its count
module no_summary;
    initial begin
        $display("logic bench: 0 codes checked");
        $finish;
    end
endmodule
