`timescale 1ns / 1ps

module logic_tb;

    localparam int RST = 0, AZ = 1, CMP_SEL = 2, READ = 3, CLAMP_R = 4, TRACK_R = 5, CLAMP_S = 6, TRACK_S = 7;
    localparam int STROBE = 8, GAIN_LOW = 9, FAST = 10, GAIN_FLAG = 11;
    localparam int NEVER = 100000;
    localparam int RANDOM_FRAMES = 100;
    localparam int SEED = 20261;
    localparam int PRINT_LIMIT = 2000;
    // a stimulus that waits for a cycle it never reaches stops here, short of the summary line
    localparam int CYCLE_LIMIT = 1000000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic speed = 1'b0;
    logic [1:0] force_gain = 2'b00;
    logic cmp = 1'b0;
    wire  [11:0] actual;
    logic [11:0] previous;
    string names [0:11];

    int   cycle = 0;
    int   failures = 0;
    logic checking = 1'b0;
    logic reset_recent = 1'b0;
    logic reset_earlier = 1'b0;
    int   crossing = NEVER;
    int   seed = SEED;

    wardscan_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .speed(speed),
        .force_gain(force_gain),
        .cmp(cmp),
        .rst(actual[RST]),
        .az(actual[AZ]),
        .cmp_sel(actual[CMP_SEL]),
        .read(actual[READ]),
        .clamp_r(actual[CLAMP_R]),
        .track_r(actual[TRACK_R]),
        .clamp_s(actual[CLAMP_S]),
        .track_s(actual[TRACK_S]),
        .strobe(actual[STROBE]),
        .gain_low(actual[GAIN_LOW]),
        .fast(actual[FAST]),
        .gain_flag(actual[GAIN_FLAG])
    );

    sequencer_model model (
        .clk(clk),
        .rst_n(rst_n),
        .speed(speed),
        .force_gain(force_gain),
        .cmp(cmp)
    );

    initial begin
        names[RST] = "rst";
        names[AZ] = "az";
        names[CMP_SEL] = "cmp_sel";
        names[READ] = "read";
        names[CLAMP_R] = "clamp_r";
        names[TRACK_R] = "track_r";
        names[CLAMP_S] = "clamp_s";
        names[TRACK_S] = "track_s";
        names[STROBE] = "strobe";
        names[GAIN_LOW] = "gain_low";
        names[FAST] = "fast";
        names[GAIN_FLAG] = "gain_flag";
    end

    // 8 MHz clock, inputs change on the falling edge
    always #62.5 clk = !clk;

    always @(posedge clk) cycle++;

    // comparator: resolves on each strobe and holds its decision, as its set-reset latch does
    always @(posedge actual[STROBE]) begin
        #20;
        cmp = model.active && model.position >= crossing;
    end

    // checks

    task fail(input string signal, input string what);
        string label;
        label = model.mode ? "fast" : "standard";
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("failure: cycle %0d, %s frame cycle %0d, %s %s", cycle, label, model.position, signal, what);
        else if (failures == PRINT_LIMIT + 1)
            $display("failures after the first %0d are counted and not printed", PRINT_LIMIT);
    endtask

    task compare;
        if (actual !== model.expected)
            for (int signal = 0; signal < 12; signal++)
                if (actual[signal] !== model.expected[signal])
                    fail(names[signal], $sformatf("is %b, expected %b", actual[signal], model.expected[signal]));
    endtask

    task check_order;
        if (actual[AZ] && actual[CMP_SEL])
            fail("az", "overlaps cmp_sel");
        if (actual[TRACK_R] && actual[TRACK_S])
            fail("track_r", "overlaps track_s");
        if (actual[READ] && (actual[TRACK_R] || actual[TRACK_S]))
            fail("read", "overlaps a track");
        if (actual[STROBE] && (!actual[CMP_SEL] || actual[AZ]))
            fail("strobe", "outside cmp_sel");

        // These two read the outputs alone, so that a slip typed into both the RTL and the model's timing
        // table is still caught: the flag read out must be the gain the signal sample was taken in, and the
        // comparator input must move onto OUT while reset is closed.
        if (!actual[TRACK_S] && previous[TRACK_S] && actual[GAIN_FLAG] !== actual[GAIN_LOW])
            fail("gain_flag", "differs from gain_low as track_s opens");
        if (actual[CMP_SEL] && !previous[CMP_SEL] && !actual[RST])
            fail("cmp_sel", "rises after rst has opened");

        // an asynchronous reset may cut any phase short
        if (reset_recent || reset_earlier)
            return;

        if (actual[TRACK_R] && !previous[TRACK_R] && !previous[CLAMP_R])
            fail("track_r", "closes without clamp_r closed a cycle before");
        if (actual[TRACK_S] && !previous[TRACK_S] && !previous[CLAMP_S])
            fail("track_s", "closes without clamp_s closed a cycle before");
        if (!actual[CLAMP_R] && previous[CLAMP_R] && !actual[TRACK_R])
            fail("clamp_r", "releases with or after track_r");
        if (!actual[CLAMP_S] && previous[CLAMP_S] && !actual[TRACK_S])
            fail("clamp_s", "releases with or after track_s");
        if (actual[CLAMP_R] && !previous[CLAMP_R] && (actual[READ] || previous[READ]))
            fail("clamp_r", "closes within a cycle of the read");
        if (actual[TRACK_S] || previous[TRACK_S] || actual[CLAMP_S] || previous[CLAMP_S])
            for (int signal = 0; signal < 12; signal++)
                if ((signal == RST || signal == GAIN_LOW || signal == CMP_SEL) && actual[signal] !== previous[signal])
                    fail(names[signal], "changes within a cycle of the signal sample");
    endtask

    always @(negedge clk) begin
        if (checking) begin
            compare;
            check_order;
        end
        previous = actual;
        reset_earlier = reset_recent;
        reset_recent = !rst_n;
    end

    // assertion is asynchronous, so the reset state must show before the next edge
    always @(negedge rst_n) begin
        reset_recent = 1'b1;
        checking = 1'b1;
        #1;
        compare;
    end

    // stimulus, every task is entered on a falling edge

    task automatic wait_position(input int target);
        do
            @(negedge clk);
        while (!(model.active && model.position == target));
    endtask

    // sets the inputs sampled at the next frame start, and the cycle at which OUT will cross the threshold
    task automatic frame_start(input logic next_speed, input logic [1:0] next_force, input int next_crossing);
        if (model.active)
            wait_position(model.frame_last[model.mode]);
        speed = next_speed;
        force_gain = next_force;
        wait_position(0);
        crossing = next_crossing;
    endtask

    task automatic pulse_reset(input int edges);
        #20 rst_n = 1'b0;
        repeat (edges) @(posedge clk);
        @(negedge clk);
        #30 rst_n = 1'b1;
        @(negedge clk);
    endtask

    // low and high again between two edges
    task automatic glitch_reset;
        #20 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        @(negedge clk);
    endtask

    // rst_n goes low again after the given number of edges of its release
    task automatic interrupted_release(input int edges);
        #20 rst_n = 1'b0;
        @(negedge clk);
        #30 rst_n = 1'b1;
        repeat (edges) @(posedge clk);
        #20 rst_n = 1'b0;
        @(negedge clk);
        #30 rst_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic pulse_cmp(input int cycles);
        cmp = 1'b1;
        repeat (cycles) @(negedge clk);
        cmp = 1'b0;
    endtask

    function automatic int pick(input int range);
        pick = $unsigned($random(seed)) % range;
    endfunction

    task automatic directed(input logic speed_mode);
        int mode;
        int last;
        int previous_start;
        mode = speed_mode;
        last = model.frame_last[mode];

        // dark frame, then a trip decided by every strobe start in turn, each frame cut short by a reset
        // once the gain has switched except the last
        frame_start(speed_mode, 2'b00, NEVER);
        previous_start = -1;
        for (int start = 0; start <= last; start++)
            if (model.strobe_region[mode][start] >= 0) begin
                frame_start(speed_mode, 2'b00, previous_start + 1 + pick(start - previous_start));
                previous_start = start;
                if (model.strobe_region[mode][start] < model.regions[mode] - 1) begin
                    wait_position(start + 4 + pick(4));
                    pulse_reset(1);
                end
            end

        // a late decision is ignored, and its stale value does not reach the next frame
        frame_start(speed_mode, 2'b00, NEVER);
        wait_position(model.accept_last[mode] - 1);
        cmp = 1'b1;
        frame_start(speed_mode, 2'b00, NEVER);

        // the last accepted decision, and the first ignored and first accepted after the first strobe
        frame_start(speed_mode, 2'b00, NEVER);
        wait_position(model.accept_last[mode] - 2);
        cmp = 1'b1;
        frame_start(speed_mode, 2'b00, NEVER);
        wait_position(model.accept_first[mode] - 3);
        pulse_cmp(1);
        frame_start(speed_mode, 2'b00, NEVER);
        wait_position(model.accept_first[mode] - 2);
        pulse_cmp(1);

        // forces raised after the flag latch, alone, together, and released mid-frame over a stale trip
        frame_start(speed_mode, 2'b00, NEVER);
        wait_position(model.flag_cycle[mode] + 9);
        force_gain = 2'b10;
        frame_start(speed_mode, 2'b10, NEVER);
        frame_start(speed_mode, 2'b01, 0);
        wait_position(100);
        cmp = 1'b1;
        frame_start(speed_mode, 2'b11, 0);
        wait_position(400);
        force_gain = 2'b10;
        frame_start(speed_mode, 2'b10, NEVER);
        wait_position(400);
        force_gain = 2'b00;
        frame_start(speed_mode, 2'b01, NEVER);
        wait_position(300);
        force_gain = 2'b00;
        frame_start(speed_mode, 2'b00, NEVER);

        // speed changed mid-frame, past the end of a fast frame in a standard one
        frame_start(speed_mode, 2'b00, 0);
        wait_position(speed_mode ? 300 : 1000);
        speed = !speed_mode;
        frame_start(!speed_mode, 2'b00, NEVER);
        wait_position(200);
        speed = speed_mode;
        frame_start(speed_mode, 2'b00, NEVER);

        // resets that cut the synchroniser's release short, and one between two edges
        for (int edges = 0; edges < 4; edges++)
            interrupted_release(edges);
        frame_start(speed_mode, 2'b00, 0);
        wait_position(model.accept_first[mode] + 10);
        glitch_reset;
        frame_start(speed_mode, 2'b00, NEVER);
    endtask

    // a reset in every phase of the timing table, in high and in low gain, at the first cycle with those outputs
    task automatic reset_sweep(input logic speed_mode);
        int mode;
        logic [8:0] phase;
        logic seen [0:511];
        mode = speed_mode;
        for (int vector = 0; vector < 512; vector++)
            seen[vector] = 1'b0;

        pulse_reset(1);
        for (int target = 0; target <= model.frame_last[mode]; target++) begin
            phase = model.slots[mode][target];
            if (!seen[phase]) begin
                seen[phase] = 1'b1;
                for (int forced_low = 0; forced_low < 2; forced_low++)
                    if (!(forced_low && phase[STROBE])) begin
                        frame_start(speed_mode, forced_low ? 2'b10 : 2'b00, NEVER);
                        if (phase[READ])
                            frame_start(speed_mode, forced_low ? 2'b10 : 2'b00, NEVER);
                        if (target > 0)
                            wait_position(target);
                        pulse_reset(1 + target % 3);
                    end
            end
        end
    endtask

    // seeded frames with one change each at a random cycle
    task automatic random_frames(input int count);
        logic [1:0] forcing [0:7];
        int last;
        int position;
        forcing[0] = 2'b00;
        forcing[1] = 2'b00;
        forcing[2] = 2'b00;
        forcing[3] = 2'b00;
        forcing[4] = 2'b00;
        forcing[5] = 2'b01;
        forcing[6] = 2'b10;
        forcing[7] = 2'b11;

        for (int index = 0; index < count; index++) begin
            frame_start(pick(4) != 0, forcing[pick(8)], pick(3) == 0 ? NEVER : pick(3200));
            last = model.frame_last[model.mode];
            position = 1 + pick(last - 1);
            wait_position(position);
            case (pick(8))
                0: speed = !speed;
                1: force_gain = pick(4);
                2: pulse_cmp(1 + pick(3));
                3: cmp = 1'b1;
                4: pulse_reset(1 + pick(3));
                5: glitch_reset;
                6: interrupted_release(pick(4));
                default: ;
            endcase
        end
    endtask

    task automatic require(input int count, input string what);
        if (count < 1)
            fail("coverage", what);
    endtask

    task automatic check_coverage;
        if (model.table_errors)
            fail("coverage", "strobe table does not give 52 and 35 strobes");
        for (int mode = 0; mode < 2; mode++) begin
            string label;
            label = mode ? "fast" : "standard";
            for (int region = 0; region < model.regions[mode]; region++)
                require(model.trips[mode][region], $sformatf("no %s trip in strobe region %0d", label, region));
            require(model.late_ignored[mode], {"no ignored late decision in ", label});
            require(model.boundary_accepted[mode], {"no last accepted decision in ", label});
            require(model.forced_both[mode], {"no frame with both forces in ", label});
            require(model.forced_low[mode], {"no forced low frame in ", label});
            require(model.forced_high_ignored[mode], {"no ignored decision under force_high in ", label});
            require(model.stale_ignored[mode], {"no stale decision ignored at frame start in ", label});
            require(model.speed_pending[mode], {"no mid-frame speed change in ", label});
            require(model.force_pending[mode], {"no mid-frame force change in ", label});
            for (int position = 0; position <= model.frame_last[mode]; position++)
                for (int low = 0; low < 2; low++)
                    if (!(low && model.slots[mode][position][STROBE])
                            && !model.reset_states[mode][model.slots[mode][position]][low])
                        fail("coverage", $sformatf("no reset in the phase of %s frame cycle %0d with gain_low %0d",
                                                   label, position, low));
        end
        for (int edges = 0; edges < 3; edges++)
            require(model.release_resets[edges], $sformatf("no reset %0d edges into a release", edges));
    endtask

    initial begin
        #100;
        pulse_reset(3);
        directed(1'b0);
        directed(1'b1);
        reset_sweep(1'b1);
        reset_sweep(1'b0);
        random_frames(RANDOM_FRAMES);
        frame_start(1'b0, 2'b00, NEVER);
        frame_start(1'b1, 2'b00, NEVER);
        frame_start(1'b1, 2'b00, NEVER);
        check_coverage;
        $display("bench end: cycles %0d, frames %0d, resets %0d, failures %0d", cycle,
                 model.frames_done[0] + model.frames_done[1], model.resets, failures);
        $finish;
    end

    initial begin
        wait (cycle == CYCLE_LIMIT);
        $display("bench stopped at its limit of %0d cycles", CYCLE_LIMIT);
        $finish;
    end

endmodule
