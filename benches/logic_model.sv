`timescale 1ns / 1ps

// cycle-accurate reference for the frame sequencer, from the frame timing table
module sequencer_model (
    input  logic clk,
    input  logic rst_n,
    input  logic speed,
    input  logic [1:0] force_gain,
    input  logic cmp
);

    localparam int RST = 0, AZ = 1, CMP_SEL = 2, READ = 3, CLAMP_R = 4, TRACK_R = 5, CLAMP_S = 6, TRACK_S = 7;
    localparam int STROBE = 8, GAIN_LOW = 9, FAST = 10, GAIN_FLAG = 11;

    // timing table, index 0 standard and 1 fast
    int frame_last [0:1];
    int accept_first [0:1];
    int accept_last [0:1];
    int flag_cycle [0:1];
    int regions [0:1];
    int strobe_starts [0:1];
    int strobe_region [0:1][0:3199];
    // windows and strobe slots of each cycle, the read as in a frame that follows a complete one
    logic [8:0] slots [0:1][0:3199];
    int table_errors;

    // state
    int   release_edges;
    logic active;
    int   position;
    int   mode;
    logic hold_high;
    logic low;
    logic flag;
    logic complete;
    logic strobe_enable;
    logic decision [0:3199];
    logic [1:0] force_gain_at_start;
    int   trip_cycle;
    logic [11:0] expected;
    logic release_pending;
    logic held_low;

    // coverage
    int   frames_done [0:1];
    int   trips [0:1][0:6];
    int   late_ignored [0:1];
    int   boundary_accepted [0:1];
    int   forced_both [0:1];
    int   forced_low [0:1];
    int   forced_high_ignored [0:1];
    int   stale_ignored [0:1];
    int   speed_pending [0:1];
    int   force_pending [0:1];
    logic speed_seen;
    logic force_seen;
    logic accepted_one;
    // resets by speed mode, outputs in the cycle the reset arrived, and gain
    logic reset_states [0:1][0:511][0:1];
    int   release_resets [0:2];
    int   resets;

    task automatic set_window(input int signal, input int standard_first, input int standard_last,
                              input int fast_first, input int fast_last);
        for (int cycle = standard_first; cycle <= standard_last; cycle++)
            slots[0][cycle][signal] = 1'b1;
        for (int cycle = fast_first; cycle <= fast_last; cycle++)
            slots[1][cycle][signal] = 1'b1;
    endtask

    task automatic add_strobes(input int speed_mode, input int region, input int first, input int spacing,
                               input int final_start);
        for (int start = first; start <= final_start; start += spacing) begin
            slots[speed_mode][start][STROBE] = 1'b1;
            slots[speed_mode][start + 1][STROBE] = 1'b1;
            strobe_region[speed_mode][start] = region;
            strobe_starts[speed_mode]++;
        end
    endtask

    initial begin
        for (int speed_mode = 0; speed_mode < 2; speed_mode++) begin
            strobe_starts[speed_mode] = 0;
            for (int cycle = 0; cycle < 3200; cycle++) begin
                slots[speed_mode][cycle] = 9'b0;
                strobe_region[speed_mode][cycle] = -1;
            end
            for (int vector = 0; vector < 512; vector++) begin
                reset_states[speed_mode][vector][0] = 1'b0;
                reset_states[speed_mode][vector][1] = 1'b0;
            end
        end

        frame_last[0] = 3199;
        frame_last[1] = 799;
        set_window(RST, 0, 63, 0, 31);
        set_window(AZ, 0, 51, 0, 19);
        set_window(CMP_SEL, 54, 3199, 22, 799);
        set_window(READ, 0, 31, 0, 19);
        set_window(CLAMP_R, 48, 76, 21, 44);
        set_window(TRACK_R, 56, 77, 30, 45);
        set_window(CLAMP_S, 3180, 3196, 780, 796);
        set_window(TRACK_S, 3182, 3197, 782, 797);
        accept_first[0] = 84;
        accept_last[0] = 3172;
        accept_first[1] = 52;
        accept_last[1] = 772;
        flag_cycle[0] = 3181;
        flag_cycle[1] = 781;
        regions[0] = 7;
        regions[1] = 5;

        // strobe starts, the spacing doubling with the time since reset opened
        add_strobes(0, 0, 80, 8, 184);
        add_strobes(0, 1, 192, 16, 304);
        add_strobes(0, 2, 320, 32, 544);
        add_strobes(0, 3, 576, 64, 1024);
        add_strobes(0, 4, 1088, 128, 1984);
        add_strobes(0, 5, 2112, 256, 3136);
        add_strobes(0, 6, 3168, 1, 3168);
        add_strobes(1, 0, 48, 8, 152);
        add_strobes(1, 1, 160, 16, 272);
        add_strobes(1, 2, 288, 32, 512);
        add_strobes(1, 3, 544, 64, 736);
        add_strobes(1, 4, 768, 1, 768);
        table_errors = (strobe_starts[0] != 52) + (strobe_starts[1] != 35);

        for (int speed_mode = 0; speed_mode < 2; speed_mode++) begin
            frames_done[speed_mode] = 0;
            late_ignored[speed_mode] = 0;
            boundary_accepted[speed_mode] = 0;
            forced_both[speed_mode] = 0;
            forced_low[speed_mode] = 0;
            forced_high_ignored[speed_mode] = 0;
            stale_ignored[speed_mode] = 0;
            speed_pending[speed_mode] = 0;
            force_pending[speed_mode] = 0;
            for (int region = 0; region < 7; region++)
                trips[speed_mode][region] = 0;
        end
        for (int edges = 0; edges < 3; edges++)
            release_resets[edges] = 0;
        resets = 0;

        release_edges = 0;
        active = 1'b0;
        complete = 1'b0;
        low = 1'b0;
        flag = 1'b0;
        mode = 0;
        position = 0;
        hold_high = 1'b0;
        strobe_enable = 1'b0;
        trip_cycle = -1;
        expected = 12'bx;
        release_pending = 1'b0;
        held_low = 1'b0;
    end

    // coverage of the frame that ends here
    task automatic close_frame;
        frames_done[mode]++;
        if (!hold_high && !low && decision[accept_last[mode] - 1])
            late_ignored[mode]++;
        if (force_gain_at_start == 2'b11)
            forced_both[mode]++;
        if (force_gain_at_start == 2'b10)
            forced_low[mode]++;
        if (hold_high && accepted_one)
            forced_high_ignored[mode]++;
        if (decision[0] && decision[1] && trip_cycle < 0 && force_gain_at_start == 2'b00)
            stale_ignored[mode]++;
        if (speed_seen)
            speed_pending[mode]++;
        if (force_seen)
            force_pending[mode]++;
    endtask

    task automatic begin_frame(input logic after_frame);
        if (after_frame) begin
            close_frame;
            complete = 1'b1;
        end
        mode = speed ? 1 : 0;
        hold_high = force_gain[0];
        low = force_gain[1] && !force_gain[0];
        force_gain_at_start = force_gain;
        position = 0;
        trip_cycle = -1;
        speed_seen = 1'b0;
        force_seen = 1'b0;
        accepted_one = 1'b0;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (!held_low) begin
                if (active)
                    reset_states[mode][expected[8:0]][low] = 1'b1;
                else if (release_edges > 0 && release_edges < 3)
                    release_resets[release_edges]++;
                else if (release_edges == 0 && release_pending)
                    release_resets[0]++;
                resets++;
                held_low = 1'b1;
            end
            release_edges = 0;
            active = 1'b0;
            complete = 1'b0;
            low = 1'b0;
            flag = 1'b0;
            mode = 0;
            hold_high = 1'b0;
            position = 0;
            strobe_enable = 1'b0;
            trip_cycle = -1;
        end else if (!active) begin
            // the release reaches the logic at the second edge, and the third starts the frame
            release_edges++;
            if (release_edges == 3) begin
                active = 1'b1;
                begin_frame(1'b0);
            end
        end else begin
            logic low_before;
            decision[position] = cmp;
            low_before = low;
            if (speed != (mode == 1))
                speed_seen = 1'b1;
            if (force_gain != force_gain_at_start)
                force_seen = 1'b1;

            if (position == flag_cycle[mode])
                flag = low;
            if (position >= accept_first[mode] && position <= accept_last[mode] && decision[position - 2]) begin
                accepted_one = 1'b1;
                if (!hold_high) begin
                    if (!low) begin
                        trip_cycle = position + 1;
                        if (strobe_region[mode][position - 2] >= 0)
                            trips[mode][strobe_region[mode][position - 2]]++;
                        if (position == accept_last[mode])
                            boundary_accepted[mode]++;
                    end
                    low = 1'b1;
                end
            end

            if (position == frame_last[mode])
                begin_frame(1'b1);
            else
                position++;
            strobe_enable = !low_before && !hold_high;
        end

        // outputs of the cycle that starts here
        if (!active) begin
            expected = 12'b0;
            expected[RST] = 1'b1;
            expected[AZ] = 1'b1;
        end else begin
            expected[8:0] = slots[mode][position];
            expected[READ] = expected[READ] && complete;
            expected[STROBE] = expected[STROBE] && strobe_enable;
            expected[GAIN_LOW] = low;
            expected[FAST] = mode == 1;
            expected[GAIN_FLAG] = flag;
        end
    end

    // a release whose pin goes low again before the first edge
    always @(posedge rst_n) begin
        release_pending = 1'b1;
        held_low = 1'b0;
    end

    always @(posedge clk)
        if (rst_n)
            release_pending = 1'b0;

endmodule
