`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode = 1'b1;
    logic [5:0] latched = 6'b000111;
    logic [2:0] code;
    logic       img;
    logic       preset;
    logic       ready;

    stage_ctrl dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .latched(latched),
        .code(code), .img(img), .preset(preset), .ready(ready)
    );

    int unknowns = 0;
    int samples = 0;

    task automatic count_unknowns(input string moment);
        logic [5:0] outputs;
        outputs = {code, img, preset, ready};
        samples++;
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("UNKNOWN %t, %s: code %b img %b preset %b ready %b",
                    $realtime, moment, code, img, preset, ready);
            end
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // clock stopped from power-up, every register unknown
        #5 rst_n = 1'b0;
        #5 count_unknowns("reset, clock stopped");
        mode = 1'bx;
        #5 count_unknowns("reset, clock stopped, pin unknown");
        mode = 1'b0;
        #5 count_unknowns("reset, clock stopped, monitor mode");

        // clock running through reset and after its release
        mode = 1'b1;
        cycles(6);
        count_unknowns("reset, clock running");
        #20 rst_n = 1'b1;
        repeat (50) begin
            cycles(1);
            count_unknowns("after release, clock running");
        end

        // asserted in a sample phase with the clock running
        #(HALF_PERIOD) clk = 1'b1;
        #20 rst_n = 1'b0;
        #5 count_unknowns("reset in a sample phase");
        #(HALF_PERIOD) clk = 1'b0;
        cycles(3);
        count_unknowns("reset, clock running");

        // released, then the clock stopped and reset asserted again
        rst_n = 1'b1;
        cycles(5);
        #20 rst_n = 1'b0;
        #5 count_unknowns("reset after the clock stopped");
        #1000 count_unknowns("reset held, clock stopped");

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
