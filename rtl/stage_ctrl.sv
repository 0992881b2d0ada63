// stage code, mode change, preset and ready of the residue stage

module stage_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic [5:0] latched,
    output logic [2:0] code,
    output logic       img,
    output logic       preset,
    output logic       ready
);

    localparam logic [5:0] PRESET_CYCLES = 6'd4;
    localparam logic [5:0] READY_CYCLES = 6'd40;

    // reset asserted at once and released on the third rise, by which time the
    // mode pin has passed its synchroniser and is applied with the release
    logic [2:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[1:0], 1'b1};

    assign reset_n = reset_sync[2];

    // mode pin synchroniser; a new level is applied at a clock rise, between
    // conversions, once it has been seen on two successive rises, so a pulse
    // shorter than that is never applied
    logic [2:0] mode_sync;
    logic       change;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mode_sync <= '0;
        else mode_sync <= {mode_sync[1:0], mode};

    assign change = mode_sync[2] == mode_sync[1] && mode_sync[2] != img;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) img <= 1'b0;
        else if (!reset_n || change) img <= mode_sync[1];

    // cycles since reset or the last applied change
    logic [5:0] count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else if (change) count <= '0;
        else if (count != READY_CYCLES) count <= count + 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) preset <= 1'b1;
        else preset <= change || count < PRESET_CYCLES - 1;

    logic settled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) settled <= 1'b0;
        else settled <= !change && count >= READY_CYCLES - 1;

    // a pin away from the applied mode may have changed the clock under a
    // conversion, even between two rises, so it sets this flag at once and the
    // flag clears only after a whole conversion has run with the pin back
    logic       differ;
    logic [1:0] unsettled;

    assign differ = mode != img;

    always_ff @(posedge clk or posedge differ)
        if (differ) unsettled <= 2'b11;
        else unsettled <= {unsettled[0], 1'b0};

    // ready drops as soon as the pin leaves the applied mode
    assign ready = settled && !differ && !unsettled[1];

    // stage code from the cdac latch, which holds it through the hold phase
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) code <= '0;
        else code <= 3'(latched[0]) + 3'(latched[1]) + 3'(latched[2]) + 3'(latched[3]) + 3'(latched[4]) + 3'(latched[5]);

endmodule
