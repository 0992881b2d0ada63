// real-number model of the residue stage, one conversion a clock cycle

`timescale 1ns / 1ps

module tenpull_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       clk,
    input  logic       img,
    input  logic       preset,
    input  logic [5:0] thermometer,
    output real        voutp,
    output real        voutn,
    output logic [5:0] latched
);

    localparam real PI = 3.14159265358979;
    localparam int IMAGING = 1;
    localparam int MONITOR = 0;
    localparam int NAMES = 9;

    // physical ranges, the same as those of the parameter bench
    localparam real BETA_BOUND = 0.125;
    localparam real GAIN_BOUND = 1.0e6;
    localparam real GBW_BOUND = 3.0e10;
    localparam real SLEW_BOUND = 1.0e10;
    localparam real SWING_BOUND = 1.9;
    localparam real DELAY_BOUND = 50.0e-9;

    // per mode: a0 in V/V, gbw in Hz, coupling as a fraction of CF, slew in V/s,
    // offset and ripple in V at the output, memory in V/V, delay in s from a
    // clock edge to the phi2 edge
    real a0[2];
    real gbw[2];
    real beta[2];
    real coupling[2];
    real slew[2];
    real offset[2];
    real ripple[2];
    real memory[2];
    real delay[2];
    int  active;

    real held;
    real sampled_vin;
    real sampled_vref;
    real hold_start;
    bit  holding;
    bit  hold_preset;

    // parameter file
    function automatic bit set_parameter(input string mode, input string name, input real value);
        int index;
        if (mode == "imaging") index = IMAGING;
        else if (mode == "monitor") index = MONITOR;
        else return 0;
        if (name == "a0") a0[index] = value;
        else if (name == "gbw") gbw[index] = value;
        else if (name == "beta") beta[index] = value;
        else if (name == "coupling") coupling[index] = value;
        else if (name == "slew") slew[index] = value;
        else if (name == "offset") offset[index] = value;
        else if (name == "ripple") ripple[index] = value;
        else if (name == "memory") memory[index] = value;
        else if (name == "delay") delay[index] = value;
        else return 0;
        return 1;
    endfunction

    function automatic bit physical(input int m);
        return a0[m] > 1.0 && a0[m] <= GAIN_BOUND
            && gbw[m] > 0.0 && gbw[m] <= GBW_BOUND
            && beta[m] > 0.0 && beta[m] <= BETA_BOUND
            && coupling[m] > -1.0 && coupling[m] < 1.0
            && slew[m] > 0.0 && slew[m] <= SLEW_BOUND
            && offset[m] > -SWING_BOUND && offset[m] < SWING_BOUND
            && ripple[m] > -SWING_BOUND && ripple[m] < SWING_BOUND
            && memory[m] > -1.0 && memory[m] < 1.0
            && delay[m] > 0.0 && delay[m] < DELAY_BOUND;
    endfunction

    initial begin
        int file;
        int count;
        int found;
        int line_number;
        string line;
        string mode;
        string name;
        string extra;
        real value;

        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        // a value the file leaves out stays outside every physical range
        foreach (a0[m]) begin
            a0[m] = -1.0e30; gbw[m] = -1.0e30; beta[m] = -1.0e30; coupling[m] = -1.0e30; slew[m] = -1.0e30;
            offset[m] = -1.0e30; ripple[m] = -1.0e30; memory[m] = -1.0e30; delay[m] = -1.0e30;
        end
        found = 0;
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            line_number++;
            if (count == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
            extra = "";
            count = $sscanf(line, "%s %s %f %s", mode, name, value, extra);
            if (count != 3 || !set_parameter(mode, name, value))
                $fatal(1, "model: %s line %0d is not 'mode name value': %s", path, line_number, line);
            found++;
        end
        $fclose(file);
        if (found != 2 * NAMES)
            $fatal(1, "model: %s gives %0d values, %0d expected", path, found, 2 * NAMES);
        if (!physical(IMAGING) || !physical(MONITOR))
            $fatal(1, "model: %s holds a value outside the circuit's physical range", path);
    end

    // end-of-hold value of a step from zero: slewing while the remaining step
    // exceeds slew * tau, then a single pole at the loop crossover
    function automatic real settled(input real target, input real duration, input int m);
        real tau;
        real linear;
        real slewing;
        real direction;
        tau = 1.0 / (2.0 * PI * beta[m] * gbw[m]);
        linear = slew[m] * tau;
        direction = target < 0.0 ? -1.0 : 1.0;
        if (duration <= 0.0) return 0.0;
        if (target * direction <= linear) return target * (1.0 - $exp(-duration / tau));
        slewing = (target * direction - linear) / slew[m];
        if (duration <= slewing) return direction * slew[m] * duration;
        return target - direction * linear * $exp(-(duration - slewing) / tau);
    endfunction

    function automatic int level(input logic [5:0] code);
        level = 0;
        for (int line = 0; line < 6; line++) level += code[line];
    endfunction

    // sample phase ends, hold starts
    always @(negedge clk) begin
        active = img ? IMAGING : MONITOR;
        sampled_vin = vinp - vinn;
        sampled_vref = vrefp - vrefn;
        hold_start = $realtime * 1.0e-9;
        hold_preset = preset;
        holding = 1;
    end

    // hold ends: the next stage keeps the value reached, and the residue memory
    // and the refresh ripple add to it. the amplifier's own coupling from its
    // outputs onto its input gates adds to CF, so it scales the whole residue
    always @(posedge clk) begin
        real target;
        real duration;
        if (holding) begin
            if (hold_preset || preset) begin
                held = 0.0;
            end else begin
                target = (4.0 * sampled_vin - (level(latched) - 3) * sampled_vref + offset[active])
                    / ((1.0 + coupling[active]) * (1.0 + 1.0 / (a0[active] * beta[active])));
                duration = $realtime * 1.0e-9 - hold_start - delay[active];
                held = settled(target, duration, active) + ripple[active] + memory[active] * held;
            end
            holding = 0;
        end
        voutp = 0.5 * (vrefp + vrefn + held);
        voutn = 0.5 * (vrefp + vrefn - held);
    end

    // code latch, closed from phi2 rising to phi2 falling
    logic latch_open;
    initial latch_open = 1;

    always @(negedge clk) latch_open <= #(delay[img ? IMAGING : MONITOR] * 1.0e9) 1'b0;
    always @(posedge clk) latch_open <= #(delay[img ? IMAGING : MONITOR] * 1.0e9) 1'b1;

    always_latch if (latch_open) latched = thermometer;

    initial begin
        held = 0.0;
        holding = 0;
        voutp = 0.0;
        voutn = 0.0;
    end

endmodule
