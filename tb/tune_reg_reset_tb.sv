// Reset test of tune_reg
`timescale 1ns / 1ps

module tune_reg_reset_tb;

    localparam real CLOCK = 20.0;
    localparam real LIMIT = 1.0e5;
    localparam int SAMPLES = 40;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic load = 1'bx;
    logic [3:0] g1_in = 4'bxxxx;
    logic [3:0] g2_in = 4'bxxxx;
    wire [3:0] g1;
    wire [3:0] g2;

    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;

    tune_reg dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .g1_in(g1_in),
        .g2_in(g2_in),
        .g1(g1),
        .g2(g2)
    );

    initial begin
        #(3.1);
        forever begin
            clk = 1'b1;
            #(CLOCK / 2.0);
            clk = 1'b0;
            #(CLOCK / 2.0);
        end
    end

    initial begin
        #(LIMIT);
        $fatal(1, "tune_reg_reset_tb: simulation limit of %0.0f ns reached", LIMIT);
    end

    // Count unknown output bits on both clock edges
    task automatic sample();
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (g1[bit_index] !== 1'b0 && g1[bit_index] !== 1'b1)
                unknown_outputs++;
            if (g2[bit_index] !== 1'b0 && g2[bit_index] !== 1'b1)
                unknown_outputs++;
        end
    endtask

    task automatic sample_cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            #(1.0) sample();
            @(negedge clk);
            #(1.0) sample();
        end
    endtask

    task automatic expect_pair(input logic [3:0] want1, want2, input string step);
        if (g1 !== want1 || g2 !== want2) begin
            failures++;
            $display("tune_reg_reset_tb: FAIL %s: g1 %b g2 %b, expected %b %b",
                     step, g1, g2, want1, want2);
        end
    endtask

    initial begin
        // Reset with every input unknown
        #(7.0) rst_n = 1'b0;
        #(2.0 * CLOCK);
        expect_pair(4'b0111, 4'b1000, "during reset");

        // Release with load low, away from the clock edges
        load = 1'b0;
        {g1_in, g2_in} = 8'b1010_0101;
        #(CLOCK + 4.3) rst_n = 1'b1;
        #(0.5) sample();
        expect_pair(4'b0111, 4'b1000, "after release");
        sample_cycles(SAMPLES);
        expect_pair(4'b0111, 4'b1000, "idle after release");

        // One load, then the words go unknown after it is copied
        load = 1'b1;
        sample_cycles(5);
        load = 1'b0;
        {g1_in, g2_in} = 8'bxxxx_xxxx;
        sample_cycles(SAMPLES);
        expect_pair(4'b1010, 4'b0101, "after a load");

        $display("tune_reg_reset_tb: %0d samples after the release of reset", samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
