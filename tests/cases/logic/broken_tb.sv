module broken_tb;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
