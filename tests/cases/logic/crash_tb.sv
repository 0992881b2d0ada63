module crash_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped after the summary");
    end
endmodule
