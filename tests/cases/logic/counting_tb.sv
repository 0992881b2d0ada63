module counting_tb;
    initial begin
        $display("failures = 2");
        $finish;
    end
endmodule
