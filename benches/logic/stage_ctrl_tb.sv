`timescale 1ns / 1ps

module stage_ctrl_tb;

    localparam real VREFP = 1.4;
    localparam real VREFN = 0.4;
    localparam real CENTRE = 0.9;
    localparam real IMAGING_HALF = 50.0;
    localparam real MONITOR_HALF = 200.0;
    localparam real FLASH_DELAY = 0.4;
    localparam real INPUT_DELAY = 1.0;
    localparam real CHECK_DELAY = 2.0;
    localparam real PIN_DELAY = 0.01;
    localparam int PRESET_CYCLES = 4;
    localparam int READY_CYCLES = 40;
    localparam int MAX_CYCLES = 2000;
    localparam int MAX_MESSAGES = 30;

    // the model's gain error is 1.2 mV at 1 V of residue, and a conversion held
    // 50 ns with monitor-mode parameters is 9 mV short at 0.45 V
    localparam real RESIDUE_TOLERANCE = 3.0e-3;

    // rises after rst_n rises until the release has passed its synchroniser
    parameter int RELEASE_RISES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode = 1'b1;
    logic [5:0] thermometer = '0;
    real        vinp = CENTRE;
    real        vinn = CENTRE;
    real        vrefp = VREFP;
    real        vrefn = VREFN;
    real        voutp;
    real        voutn;
    logic [5:0] latched;
    logic [2:0] code;
    logic       img;
    logic       preset;
    logic       ready;

    stage_ctrl dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .latched(latched),
        .code(code), .img(img), .preset(preset), .ready(ready)
    );

    tenpull_model model (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
        .clk(clk), .img(img), .preset(preset), .thermometer(thermometer),
        .voutp(voutp), .voutn(voutn), .latched(latched)
    );

    // failure log
    int failures = 0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES) $display("FAIL %t: %s", $realtime, message);
        if (failures == MAX_MESSAGES) $display("further failures are counted, not printed");
    endfunction

    function automatic void expect_true(input bit condition, input string message);
        if (!condition) fail(message);
    endfunction

    // bench clock, high to sample
    // each phase takes its length from the pin as it starts, so the clock follows
    // MODE within half a cycle, and a pin excursion can shorten a single hold
    function automatic real half_period(input logic level);
        return level === 1'b1 ? IMAGING_HALF : MONITOR_HALF;
    endfunction

    initial begin
        #10;
        repeat (MAX_CYCLES) begin
            clk = 1'b1;
            #(half_period(mode));
            clk = 1'b0;
            #(half_period(mode));
        end
        $fatal(1, "stage_ctrl_tb: the clock ran %0d cycles and the test did not end", MAX_CYCLES);
    end

    // conversions
    // the levels come in the order 0, 3, 6, 2, 5, 1, 4, with residues of 0.45 V of
    // one sign a round, and full scale where an outer code allows it
    int  conversion = 0;
    int  level = 3;
    real residue = 0.0;

    function automatic logic [5:0] thermometer_code(input int k);
        for (int line = 0; line < 6; line++) thermometer_code[line] = line < k;
    endfunction

    always @(posedge clk) begin
        real sign;
        real vin;
        conversion++;
        level = (3 * conversion) % 7;
        sign = (conversion / 7) % 2 ? -1.0 : 1.0;
        residue = 0.45 * sign;
        if ((level == 6 && sign > 0.0) || (level == 0 && sign < 0.0)) residue = 0.95 * sign;
        thermometer = ~thermometer_code(level);
        vin = (residue + (level - 3) * (VREFP - VREFN)) / 4.0;
        #(INPUT_DELAY);
        vinp = CENTRE + 0.5 * vin;
        vinn = CENTRE - 0.5 * vin;
    end

    // the flash drives the complement from each rise and resolves just after the fall
    always @(negedge clk) begin
        #(FLASH_DELAY);
        thermometer = thermometer_code(level);
    end

    // conversion in the hold phase, and the one whose residue is held
    int  holding_level = -1;
    real holding_ideal = 0.0;
    int  presented_level = -1;
    real presented_ideal = 0.0;

    always @(negedge clk) begin
        holding_level = level;
        holding_ideal = 4.0 * (vinp - vinn) - (level - 3) * (vrefp - vrefn);
    end

    // pin against the applied mode
    bit      differing = 1;
    realtime equal_since = 0.0;

    always @(mode or img)
        if (mode !== img) differing = 1;
        else if (differing) begin
            differing = 0;
            equal_since = $realtime;
        end

    // the pin forces ready low at once
    always @(mode) begin
        #(PIN_DELAY);
        if (rst_n === 1'b1 && mode !== img && ready !== 1'b0)
            fail("ready not low just after the pin left the applied mode");
    end

    // residue behind ready
    int residue_checks = 0;
    bit level_accepted[7];

    function automatic void check_residue(input string moment);
        real error;
        residue_checks++;
        if (presented_level < 0) begin
            fail($sformatf("ready high %s before any conversion", moment));
            return;
        end
        error = (voutp - voutn) - presented_ideal;
        if (error > RESIDUE_TOLERANCE || error < -RESIDUE_TOLERANCE)
            fail($sformatf("ready high %s with residue %.4f V against %.4f V at level %0d",
                moment, voutp - voutn, presented_ideal, presented_level));
        else if (code === presented_level) level_accepted[presented_level] = 1;
    endfunction

    always @(posedge ready) begin
        #(PIN_DELAY);
        if (mode !== img) fail("ready rose while the pin differs from the applied mode");
        check_residue("as it rose");
    end

    // outputs move only on a rise, or at once on reset
    realtime last_rise = -1.0;

    always @(posedge clk) last_rise = $realtime;

    always @(code or img or preset)
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("an output moved between rises (code %0d img %b preset %b)", code, img, preset));

    // ready may fall at once with the pin, but rises only at a rise
    always @(posedge ready)
        if ($realtime != last_rise) fail("ready rose between rises");

    always @(negedge rst_n) begin
        #(PIN_DELAY);
        expect_true(preset === 1'b1, "preset not high at once on reset");
        expect_true(ready === 1'b0, "ready not low at once on reset");
    end

    // state seen at each rise
    int      rises_since_release = -1;
    int      rises_since_event = 0;
    logic    img_before = 1'bx;
    logic    pin_history[8];
    realtime rise_history[3] = '{-1.0, -1.0, -1.0};
    int      preset_windows = 0;
    int      ready_windows = 0;
    int      changes_to_imaging = 0;
    int      changes_to_monitor = 0;

    always @(posedge rst_n) rises_since_release = 0;
    always @(negedge rst_n) rises_since_release = -1;

    always @(posedge clk) begin
        for (int i = 7; i > 0; i--) pin_history[i] = pin_history[i - 1];
        pin_history[0] = mode;
        rise_history[2] = rise_history[1];
        rise_history[1] = rise_history[0];
        rise_history[0] = $realtime;
        presented_level = holding_level;
        presented_ideal = holding_ideal;
        if (rises_since_release >= 0) rises_since_release++;
        #(CHECK_DELAY);
        check_rise();
    end

    function automatic bit pin_held_at(input logic value);
        for (int i = 1; i < 6; i++)
            if (pin_history[i] === value && pin_history[i + 1] === value) return 1;
        return 0;
    endfunction

    task automatic check_rise();
        bit released;
        bit applied;
        bit quiet;

        if (rst_n !== 1'b1 || rises_since_release < RELEASE_RISES) begin
            expect_true(preset === 1'b1, "preset low before the reset release took effect");
            expect_true(ready === 1'b0, "ready high before the reset release took effect");
            img_before = img;
            return;
        end

        // release or applied change
        released = rises_since_release == RELEASE_RISES;
        applied = !released && img !== img_before;
        if (applied) begin
            expect_true(pin_held_at(img),
                $sformatf("mode %b applied without the pin at that level on two successive rises", img));
            if (img === 1'b1) changes_to_imaging++;
            if (img === 1'b0) changes_to_monitor++;
        end
        if (released || applied) rises_since_event = 0;
        else rises_since_event++;
        img_before = img;

        // applied mode follows a pin that has stood still for four rises
        if (pin_history[0] === pin_history[1] && pin_history[1] === pin_history[2]
                && pin_history[2] === pin_history[3])
            expect_true(img === mode, $sformatf("applied mode %b while the pin has stood at %b for four rises", img, mode));

        // preset for exactly four cycles
        expect_true(preset === (rises_since_event < PRESET_CYCLES),
            $sformatf("preset %b at rise %0d after the release or change", preset, rises_since_event));
        if (rises_since_event == PRESET_CYCLES) preset_windows++;

        // code of the conversion just held
        if (rises_since_release > RELEASE_RISES)
            expect_true(code === presented_level,
                $sformatf("code %0d for a conversion at level %0d", code, presented_level));

        // ready after 40 cycles, and once the pin has matched the applied mode through
        // a whole conversion
        quiet = !differing && equal_since <= rise_history[2];
        if (rises_since_event < READY_CYCLES || mode !== img)
            expect_true(ready === 1'b0,
                $sformatf("ready high at rise %0d after the release or change", rises_since_event));
        else if (quiet)
            expect_true(ready === 1'b1,
                $sformatf("ready low at rise %0d after the release or change, pin settled", rises_since_event));
        if (rises_since_event == READY_CYCLES) ready_windows++;
        if (ready === 1'b1) check_residue("after a rise");
    endtask

    task automatic wait_rises(input int count);
        repeat (count) @(posedge clk);
    endtask

    // test sequence
    initial begin
        $timeformat(-9, 1, " ns", 10);

        // power-up in imaging mode, reset asserted before the clock starts
        #5 rst_n = 1'b0;
        wait_rises(5);
        @(negedge clk) #20 rst_n = 1'b1;
        wait_rises(60);

        // imaging to monitor in mid-conversion, then back during a sample phase
        @(negedge clk) #20 mode = 1'b0;
        wait_rises(60);
        @(posedge clk) #100 mode = 1'b1;
        wait_rises(60);

        // an excursion to monitor mode, back before it is applied
        @(negedge clk) #10 mode = 1'b0;
        @(posedge clk) #60 mode = 1'b1;
        wait_rises(10);

        // to monitor mode and back within the ready time
        @(negedge clk) #10 mode = 1'b0;
        wait_rises(12);
        @(negedge clk) #100 mode = 1'b1;
        wait_rises(60);

        // to monitor mode during a sample phase
        @(posedge clk) #20 mode = 1'b0;
        wait_rises(60);

        // excursions to imaging mode, back before they are applied: the first holds the
        // pin across a fall alone, the second across one rise and the fall after it,
        // and each shortens a hold while the stage is still in monitor mode
        @(posedge clk) #190 mode = 1'b1;
        #20 mode = 1'b0;
        wait_rises(6);
        @(negedge clk) #190 mode = 1'b1;
        #70 mode = 1'b0;
        wait_rises(6);

        // reset during a sample phase in monitor mode
        @(posedge clk) #30 rst_n = 1'b0;
        wait_rises(4);
        @(posedge clk) #50 rst_n = 1'b1;
        wait_rises(60);

        // reset in monitor mode, released in imaging mode
        @(negedge clk) #30 rst_n = 1'b0;
        wait_rises(2);
        @(negedge clk) #15 mode = 1'b1;
        wait_rises(4);
        @(negedge clk) #10 rst_n = 1'b1;
        wait_rises(60);

        // coverage
        for (int k = 0; k < 7; k++)
            expect_true(level_accepted[k], $sformatf("level %0d never checked behind ready", k));
        expect_true(changes_to_imaging >= 2, $sformatf("%0d changes to imaging mode applied", changes_to_imaging));
        expect_true(changes_to_monitor >= 3, $sformatf("%0d changes to monitor mode applied", changes_to_monitor));
        expect_true(preset_windows >= 8, $sformatf("%0d preset windows timed", preset_windows));
        expect_true(ready_windows >= 7, $sformatf("%0d ready windows timed", ready_windows));

        $display("conversions = %0d", conversion);
        $display("residue_checks = %0d", residue_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
