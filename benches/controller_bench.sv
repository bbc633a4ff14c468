// ------------------------------------------------------------------
// controller_bench.sv  self-checking controller bench around the model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_bench;

    localparam real PERIOD        = 250.0;
    localparam real FULL_SCALE    = 0.8;
    localparam real LSB           = 2.0 * FULL_SCALE / 1024.0;
    localparam int  SAMPLE_CLOCK  = 44;
    localparam int  CROSS_CLOCK   = 45;
    localparam int  CODE_LATENCY  = 20;
    localparam real TARGET_WINDOW = 30.0;
    localparam int  RANDOM_INPUTS = 100;
    localparam int  SHOWN         = 30;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    real        vin   = 0.0;
    logic [1:0] sel   = 2'b00;
    logic [9:0] code;
    logic       valid;

    olan_doubler_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .vin   (vin),
        .sel   (sel),
        .code  (code),
        .valid (valid)
    );

    // controller outputs that the model does not bring out
    wire [1:0] sela     = dut.u_controller.sela;
    wire       en_cross = dut.u_controller.en_cross;

    always #(PERIOD / 2.0) clk = ~clk;

    // ---------------------------------------------------------- frame count
    // The count starts at clock 40 after reset.
    int  frame_index = -1;
    real edge_time   = 0.0;
    real reset_time  = -1.0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            frame_index <= 40;
        else if (frame_index >= 0)
            frame_index <= (frame_index + 1) % 64;

    always @(posedge clk)
        edge_time = $realtime;

    // ---------------------------------------------------------- failures
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.1f ns, clock %0d: %s", $realtime, frame_index, message);
    endtask

    // ---------------------------------------------------------- reference code
    // Only the tenth decision's threshold at -Vref/4 of the residue is read
    // (the upper comparator, which sees the negated residue), so code n
    // spans n - 0.25 to n + 0.75 LSB above the bottom of the range: the
    // floor mapping with a quarter LSB added.
    function automatic int ideal_code(input real level);
        real position;
        position = (level + FULL_SCALE) / LSB + 0.25;
        if (position < 0.0)
            return 0;
        if (position >= 1023.0)
            return 1023;
        return $rtoi($floor(position));
    endfunction

    // inputs 0.05 LSB either side of the lower edge of code k
    function automatic real below_edge(input int k);
        return -FULL_SCALE + (k - 0.30) * LSB;
    endfunction

    function automatic real above_edge(input int k);
        return -FULL_SCALE + (k - 0.20) * LSB;
    endfunction

    // ---------------------------------------------------------- inputs
    real targets [$];
    int  random_seed = 5;

    initial begin
        static int edges [] = '{1, 2, 127, 128, 255, 256, 257, 383, 384, 511, 512, 513,
                                639, 640, 767, 768, 895, 896, 1021, 1022, 1023};

        // at and beyond both ends of the range
        targets = '{-1.2, -0.9, -0.85, -FULL_SCALE, -FULL_SCALE + 0.70 * LSB,
                    FULL_SCALE - 1.30 * LSB, FULL_SCALE - 1.20 * LSB, FULL_SCALE,
                    0.85, 0.9, 1.2};

        // both sides of code edges, and the converter's DC inputs, each
        // 0.25 LSB below the upper edge of its code
        foreach (edges[i]) begin
            targets.push_back(below_edge(edges[i]));
            targets.push_back(above_edge(edges[i]));
        end
        targets.push_back(-0.599219);
        targets.push_back(0.013281);
        targets.push_back(0.700781);

        repeat (RANDOM_INPUTS)
            targets.push_back(-FULL_SCALE + 2.0 * FULL_SCALE * ($random(random_seed) & 32'hffff) / 65536.0);
    end

    // A decoy at least 190 codes away is applied outside the sampling
    // window, so a sample taken a clock early or late gives a wrong code.
    function automatic real decoy_of(input real level);
        return (level < 0.0) ? 0.3 : -0.3;
    endfunction

    // ---------------------------------------------------------- sampling
    int  target_index  = 0;
    int  checked_codes = 0;
    bit  pending       = 0;
    real sample_time;
    int  expected_code;
    bit  reset_seen    = 0;
    int  resets        = 0;

    always @(negedge rst_n) begin
        reset_time = $realtime;
        reset_seen = 1;
        resets++;
        pending = 0;
    end

    // target in a window about the sampling edge, decoys elsewhere
    always @(posedge clk) begin
        #1;
        if (rst_n && target_index < targets.size()) begin
            if (frame_index == SAMPLE_CLOCK - 1) begin
                #(PERIOD - TARGET_WINDOW - 1.0);
                vin = targets[target_index];
            end else if (frame_index == SAMPLE_CLOCK) begin
                sample_time = edge_time;
                expected_code = ideal_code(targets[target_index]);
                pending = 1;
                #(TARGET_WINDOW - 1.0);
                vin = decoy_of(targets[target_index]);
            end
        end
    end

    // ---------------------------------------------------------- code and valid
    real valid_rise = -1.0;
    int  last_code  = -1;

    always @(posedge valid)
        valid_rise = $realtime;

    // Each clock is judged in the middle of its high phase. A reset
    // since the last judgement lets CODE move.
    always @(posedge clk) begin
        real this_edge;
        this_edge = $realtime;
        #(PERIOD / 4.0);

        if (reset_seen || !rst_n) begin
            reset_seen = 0;
            if (valid !== 1'b0)
                fail($sformatf("VALID %b in reset", valid));
            last_code = -1;
        end else if (frame_index == 0 && pending) begin
            if (valid !== 1'b1)
                fail($sformatf("VALID %b where a code is due", valid));
            else if (valid_rise != this_edge)
                fail($sformatf("VALID rose at %0.3f ns, not at the clock edge", valid_rise));
            if (this_edge - sample_time != CODE_LATENCY * PERIOD)
                fail($sformatf("code %0.1f ns after the sampling edge", this_edge - sample_time));
            if (code !== expected_code)
                fail($sformatf("CODE %0d for %0.6f V, expected %0d",
                               code, targets[target_index], expected_code));
            last_code = code;
            pending = 0;
            checked_codes++;
            target_index++;
        end else begin
            if (valid !== 1'b0)
                fail($sformatf("VALID %b where no code is due", valid));
            if ($isunknown(code))
                fail($sformatf("CODE %b unknown", code));
            else if (last_code >= 0 && code != last_code)
                fail($sformatf("CODE moved from %0d to %0d between updates", last_code, code));
            last_code = code;
        end
    end

    // ---------------------------------------------------------- select
    // SELA may move only at the edges that start clocks 63 and 0 to 42,
    // or at reset.
    int  select_checks  = 0;
    real select_change  = -1.0;
    int  edges_since_sel = 0;

    function automatic bit select_clock(input int index);
        return index == 63 || (index >= 0 && index <= 42);
    endfunction

    always @(sel)
        edges_since_sel = 0;

    always @(posedge clk)
        edges_since_sel++;

    always @(sela) begin
        select_change = $realtime;
        #0.01;
        if (select_change == reset_time || !rst_n) begin
            if (sela !== 2'b00)
                fail($sformatf("SELA %b in reset", sela));
        end else if (select_change != edge_time || !select_clock(frame_index)) begin
            fail($sformatf("SELA moved to %b outside acquisition", sela));
        end
    end

    // After two synchronizer edges SELA follows SEL at the next edge
    // that may move it.
    always @(posedge clk) begin
        real this_edge;
        bit  running;
        this_edge = $realtime;
        running = rst_n;
        #(PERIOD / 4.0);
        if (running && rst_n && reset_time < this_edge && select_clock(frame_index)
                && edges_since_sel >= 3) begin
            select_checks++;
            if (sela !== sel)
                fail($sformatf("SELA %b where SEL has been %b", sela, sel));
        end
    end

    // SEL steps at times unrelated to the clock
    initial begin
        static int select_seed = 9;
        #3100.25;
        forever begin
            sel = 2'($random(select_seed));
            #(1500 + ($random(select_seed) & 32'h1fff));
        end
    end

    // ---------------------------------------------------------- crossed sampling
    // EN_CROSS is set for exactly clock 45 of every frame and may move only
    // at a rising edge or at reset. It is judged in both halves of each clock.
    int  cross_checks  = 0;
    int  cross_frames  = 0;
    real cross_change  = -1.0;

    always @(en_cross) begin
        cross_change = $realtime;
        #0.01;
        if (cross_change == reset_time || !rst_n) begin
            if (en_cross !== 1'b0)
                fail($sformatf("EN_CROSS %b in reset", en_cross));
        end else if (cross_change != edge_time) begin
            fail($sformatf("EN_CROSS moved to %b between clock edges", en_cross));
        end
    end

    always @(posedge clk) begin
        bit expected;
        for (int half = 0; half < 2; half++) begin
            #((half == 0) ? PERIOD / 4.0 : PERIOD / 2.0);
            expected = rst_n && frame_index == CROSS_CLOCK;
            cross_checks++;
            if (en_cross !== expected)
                fail($sformatf("EN_CROSS %b, expected %b", en_cross, expected));
            else if (expected && half == 1)
                cross_frames++;
        end
    end

    // ---------------------------------------------------------- resets
    // clock in the frame, delay into the clock and length of each reset
    int  reset_clocks [] = '{10, 44, 50, 55, 61, 62, 63, 0, 43, 45};
    real reset_delays [] = '{60.0, 20.0, 130.0, 10.0, 200.0, 70.0, 180.0, 10.0, 240.0, 190.0};
    real reset_holds  [] = '{500.0, 400.0, 300.0, 600.0, 250.0, 300.0, 300.0, 300.0, 100.0, 300.0};

    initial begin
        // first reset, released in the low half of a clock
        #(4.0 * PERIOD + 190.0);
        rst_n = 1'b1;

        foreach (reset_clocks[i]) begin
            wait (checked_codes >= 6 + 12 * i);
            do begin
                @(posedge clk);
                #0.1;
            end while (frame_index != reset_clocks[i]);
            #(reset_delays[i] - 0.1);
            $display("reset at %0.1f ns, clock %0d", $realtime, frame_index);
            rst_n = 1'b0;
            #(reset_holds[i]);
            rst_n = 1'b1;
        end
    end

    // ---------------------------------------------------------- end
    initial begin
        real limit;
        #1;
        limit = (targets.size() + reset_clocks.size() + 4) * 64.0 * PERIOD;
        fork
            wait (target_index >= targets.size());
            #(limit);
        join_any
        disable fork;
        #(2.0 * PERIOD);

        if (target_index < targets.size())
            fail($sformatf("%0d of %0d codes checked", target_index, targets.size()));
        if (resets < reset_clocks.size())
            fail($sformatf("%0d of %0d resets applied", resets, reset_clocks.size()));
        if (select_checks == 0)
            fail("SELA never checked");
        if (cross_frames < targets.size())
            fail($sformatf("EN_CROSS seen in %0d frames for %0d codes", cross_frames, targets.size()));
        $display("codes checked %0d, resets %0d, select checks %0d, crossing checks %0d in %0d frames",
                 checked_codes, resets, select_checks, cross_checks, cross_frames);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
