`timescale 1ns / 1ps

module conversion_bench;

    real vinp;
    real vinn;
    real vrefp;
    real vrefn;
    logic clk;
    logic img;
    logic preset;
    logic [5:0] thermometer;
    real voutp;
    real voutn;
    logic [5:0] latched;

    tenpull_model dut (.*);

    localparam real MIDDLE = 0.9;
    localparam real CODE_SETTLE = 0.5;

    function automatic logic [5:0] lines(input int code);
        for (int line = 0; line < 6; line++) lines[line] = line < code;
    endfunction

    initial begin
        string path;
        int file;
        int count;
        int code;
        int index;
        int presets;
        int imaging;
        real vin;
        real period;
        real vref;

        if (!$value$plusargs("conversions=%s", path)) $fatal(1, "bench: no +conversions=FILE given");
        if (!$value$plusargs("period=%f", period)) $fatal(1, "bench: no +period=NS given");
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "bench: no +vref=V given");
        if (!$value$plusargs("presets=%d", presets)) $fatal(1, "bench: no +presets=N given");
        if (!$value$plusargs("img=%d", imaging)) $fatal(1, "bench: no +img=0|1 given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "bench: cannot open %s", path);

        vrefp = MIDDLE + vref / 2;
        vrefn = MIDDLE - vref / 2;
        vinp = MIDDLE;
        vinn = MIDDLE;
        img = imaging[0];
        preset = 1;
        clk = 0;
        thermometer = 0;
        index = 0;
        #(period / 2);

        // one "vin code" line a conversion, sampled while the clock is high
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %d\n", vin, code);
            if (count != 2) begin
                if ($feof(file)) break;
                $fatal(1, "bench: line %0d of %s is not 'vin code'", index + 1, path);
            end
            if (code < 0 || code > 6) $fatal(1, "bench: code %0d on line %0d", code, index + 1);

            // the code is the complement outside its valid window, as in the transistor testbench
            preset = index < presets;
            vinp = MIDDLE + vin / 2;
            vinn = MIDDLE - vin / 2;
            thermometer = ~lines(code);
            clk = 1;
            #(period / 4);

            // the residue of the previous hold, read as the next stage holds it
            if (index > 0) $display("held %0d %.9e", index - 1, voutp - voutn);
            #(period / 4);
            clk = 0;
            #(CODE_SETTLE);
            thermometer = lines(code);
            #(period / 2 - CODE_SETTLE);
            index++;
        end
        $fclose(file);

        clk = 1;
        #(period / 4);
        if (index > 0) $display("held %0d %.9e", index - 1, voutp - voutn);
        $finish;
    end

endmodule
