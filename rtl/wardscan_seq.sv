module wardscan_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic speed,
    input  logic [1:0] force_gain,
    input  logic cmp,
    output logic rst,
    output logic az,
    output logic cmp_sel,
    output logic read,
    output logic clamp_r,
    output logic track_r,
    output logic clamp_s,
    output logic track_s,
    output logic strobe,
    output logic gain_low,
    output logic fast,
    output logic gain_flag
);

    // force_gain[0] holds high gain and wins over force_gain[1], which holds low gain
    localparam logic [11:0] STANDARD_LAST = 12'd3199;
    localparam logic [11:0] FAST_LAST = 12'd799;

    logic [11:0] count;
    logic [11:0] next_count;
    logic [11:0] last;
    logic        next_fast;
    logic        force_high;
    logic        primed;
    logic        next_primed;
    logic        running;
    logic [1:0]  sync;
    logic        frame_end;
    logic [1:0]  release_sync;
    logic        reset_n;

    // reset release
    // rst_n asserts at once but releases through two flops, so a release near an edge can't leave part of the logic in reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // frame counter
    assign last = fast ? FAST_LAST : STANDARD_LAST;
    // the first edge after reset starts a frame, so speed and the forces are sampled then too
    assign frame_end = !running || count == last;
    assign next_count = frame_end ? 12'd0 : count + 12'd1;
    assign next_fast = frame_end ? speed : fast;
    assign next_primed = primed || (running && count == last);

    function automatic logic in_window(input logic [11:0] value, input logic [11:0] low, input logic [11:0] high);
        in_window = value >= low && value <= high;
    endfunction

    // strobe starts every 8 cycles up to 128 cycles after reset opens, then 8 to each doubling of
    // that time, so a trip lands within an eighth of the crossing time; one more start at the end
    function automatic logic strobe_start(input logic [11:0] elapsed, input logic [11:0] final_start);
        logic [11:0] spacing;
        spacing = 12'd8;
        for (int position = 7; position < 12; position++)
            if (elapsed[position])
                spacing = 12'd1 << (position - 3);
        strobe_start = elapsed >= 12'd16 && elapsed <= final_start
                       && ((elapsed & (spacing - 12'd1)) == 12'd0 || elapsed == final_start);
    endfunction

    // phase decode, one cycle ahead so every control leaves a register
    logic rst_d, az_d, cmp_sel_d, read_d, clamp_r_d, track_r_d, clamp_s_d, track_s_d, strobe_d;
    logic [11:0] elapsed;
    logic        accept;

    always_comb begin
        if (next_fast) begin
            rst_d = in_window(next_count, 0, 31);
            az_d = in_window(next_count, 0, 19);
            cmp_sel_d = in_window(next_count, 22, 799);
            read_d = next_primed && in_window(next_count, 0, 19);
            clamp_r_d = in_window(next_count, 21, 44);
            track_r_d = in_window(next_count, 30, 45);
            clamp_s_d = in_window(next_count, 780, 796);
            track_s_d = in_window(next_count, 782, 797);
            elapsed = next_count - 12'd32;
            strobe_d = strobe_start(elapsed, 12'd736) || strobe_start(elapsed - 12'd1, 12'd736);
        end else begin
            rst_d = in_window(next_count, 0, 63);
            az_d = in_window(next_count, 0, 51);
            cmp_sel_d = in_window(next_count, 54, 3199);
            read_d = next_primed && in_window(next_count, 0, 31);
            clamp_r_d = in_window(next_count, 48, 76);
            track_r_d = in_window(next_count, 56, 77);
            clamp_s_d = in_window(next_count, 3180, 3196);
            track_s_d = in_window(next_count, 3182, 3197);
            elapsed = next_count - 12'd64;
            strobe_d = strobe_start(elapsed, 12'd3104) || strobe_start(elapsed - 12'd1, 12'd3104);
        end
    end

    // the comparator is read only after this frame's first strobe has passed the synchroniser
    assign accept = fast ? in_window(count, 52, 772) : in_window(count, 84, 3172);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= 12'd0;
            fast <= 1'b0;
            force_high <= 1'b0;
            primed <= 1'b0;
            running <= 1'b0;
            sync <= 2'b00;
            rst <= 1'b1;
            az <= 1'b1;
            cmp_sel <= 1'b0;
            read <= 1'b0;
            clamp_r <= 1'b0;
            track_r <= 1'b0;
            clamp_s <= 1'b0;
            track_s <= 1'b0;
            strobe <= 1'b0;
            gain_low <= 1'b0;
            gain_flag <= 1'b0;
        end else begin
            count <= next_count;
            fast <= next_fast;
            sync <= {sync[0], cmp};
            running <= 1'b1;
            primed <= next_primed;
            if (frame_end)
                force_high <= force_gain[0];

            rst <= rst_d;
            az <= az_d;
            cmp_sel <= cmp_sel_d;
            read <= read_d;
            clamp_r <= clamp_r_d;
            track_r <= track_r_d;
            clamp_s <= clamp_s_d;
            track_s <= track_s_d;
            // no strobes once the decision is taken or the gain is forced, saving the latch's kicks and power
            strobe <= strobe_d && !gain_low && !force_high;

            // gain switch
            if (frame_end)
                gain_low <= force_gain[1] && !force_gain[0];
            else if (!force_high && accept && sync[1])
                gain_low <= 1'b1;

            if (count == (fast ? 12'd781 : 12'd3181))
                gain_flag <= gain_low;
        end
    end

endmodule
