`timescale 1ns / 1ps

// rst_n starts high and is pulled low, because in d_cosim a reset held low from time zero has no edge
module logic_reset_tb;

    localparam int COPIES = 4;
    localparam int RELEASED_CYCLES = 3300;
    localparam int PRINT_LIMIT = 200;

    logic clk = 1'b0;
    logic [COPIES - 1:0] rst_n = '1;
    logic [COPIES - 1:0] asserted = '0;
    wire  [11:0] pins_out [0:COPIES - 1];
    string pin_names [0:11];

    int checks = 0;
    int unknowns = 0;

    // inputs high in copies 0 and 2 and low in 1 and 3
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        localparam logic LEVEL = copy % 2 == 0;
        wardscan_seq_cosim sequencer (
            .pins_in({clk, rst_n[copy], LEVEL, LEVEL, LEVEL, LEVEL}),
            .pins_out(pins_out[copy])
        );
    end

    initial begin
        pin_names[11] = "rst";
        pin_names[10] = "az";
        pin_names[9] = "cmp_sel";
        pin_names[8] = "read";
        pin_names[7] = "clamp_r";
        pin_names[6] = "track_r";
        pin_names[5] = "clamp_s";
        pin_names[4] = "track_s";
        pin_names[3] = "strobe";
        pin_names[2] = "gain_low";
        pin_names[1] = "fast";
        pin_names[0] = "gain_flag";
    end

    always #62.5 clk = !clk;

    task check(input string moment);
        for (int copy = 0; copy < COPIES; copy++)
            if (asserted[copy])
                for (int pin = 0; pin < 12; pin++) begin
                    checks++;
                    if (pins_out[copy][pin] === 1'bx || pins_out[copy][pin] === 1'bz) begin
                        unknowns++;
                        if (unknowns <= PRINT_LIMIT)
                            $display("unknown: copy %0d, %s, %s is %b at %0d ns", copy, moment, pin_names[pin],
                                     pins_out[copy][pin], $time);
                        else if (unknowns == PRINT_LIMIT + 1)
                            $display("unknowns after the first %0d are counted and not printed", PRINT_LIMIT);
                    end
                end
    endtask

    initial begin
        // copies 0 and 1 low across three rising edges
        #100 rst_n[1:0] = 2'b00;
        asserted[1:0] = 2'b11;
        #1 check("asserted");
        repeat (3) begin
            @(negedge clk);
            check("held low");
        end

        // copies 2 and 3 low between two edges
        #20 rst_n[3:2] = 2'b00;
        asserted[3:2] = 2'b11;
        #1 check("asserted");
        #9 rst_n[3:2] = 2'b11;
        #1 check("released");

        @(negedge clk);
        #30 rst_n[1:0] = 2'b11;
        #1 check("released");
        repeat (RELEASED_CYCLES) begin
            @(negedge clk);
            check("after release");
        end

        $display("reset test end: checks %0d, unknowns %0d", checks, unknowns);
        $finish;
    end

endmodule
