// Self-checking testbench of tune_reg
`timescale 1ns / 1ps

module tune_reg_tb;

    localparam real CLOCK = 20.0;
    localparam real PHASE = 7.3;
    localparam real SETUP = 0.5;
    localparam real HOLD = 0.5;
    localparam real WIDTH = 2.0 * CLOCK + SETUP;
    localparam real WINDOW = 4.0 * CLOCK;
    localparam real TICK = 0.001;
    localparam real LIMIT = 5.0e6;
    localparam int RANDOM_LOADS = 400;
    localparam int SHOWN_FAILURES = 20;
    localparam logic [7:0] RESET_PAIR = 8'b0111_1000;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic load = 1'b0;
    logic [3:0] g1_in = 4'b0000;
    logic [3:0] g2_in = 4'b0000;
    wire [3:0] g1;
    wire [3:0] g2;

    tune_reg dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .g1_in(g1_in),
        .g2_in(g2_in),
        .g1(g1),
        .g2(g2)
    );

    // Clock
    initial begin
        #(PHASE);
        forever begin
            clk = 1'b1;
            #(CLOCK / 2.0);
            clk = 1'b0;
            #(CLOCK / 2.0);
        end
    end

    // Stop a bench that runs away before it prints its figure
    initial begin
        #(LIMIT);
        $fatal(1, "tune_reg_tb: simulation limit of %0.0f ns reached", LIMIT);
    end

    // Reference model state
    int failures = 0;
    int checks = 0;
    int edge_count = 0;
    real edge_time = PHASE - CLOCK;
    real reset_time = -1.0;
    bit low_seen = 1'b0;
    real low_since = 0.0;
    bit pending = 1'b0;
    bit window_open = 1'b0;
    bit high_open = 1'b0;
    real rise_time = 0.0;
    int first_copy = 0;
    int last_copy = 0;
    logic [7:0] wanted;
    logic [7:0] shown = RESET_PAIR;
    int expected_loads = 0;
    int accepted_loads = 0;
    int copied_loads = 0;
    int ignored_loads = 0;
    int seed = 4093;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("tune_reg_tb: FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Count clock edges
    always @(posedge clk) begin
        edge_count++;
        edge_time = $realtime;
    end

    // Reset clears the model
    always @(negedge rst_n) begin
        reset_time = $realtime;
        pending = 1'b0;
        window_open = 1'b0;
        high_open = 1'b0;
        low_seen = 1'b0;
        shown = RESET_PAIR;
    end

    always @(posedge rst_n) begin
        low_seen = (load === 1'b0);
        low_since = $realtime;
    end

    // Accept or ignore a rise of load
    // The first flop samples the rise at the first edge at least SETUP after
    // it, or at the edge before when the rise falls inside that edge's setup
    // or hold window, and the copy follows two edges later.
    always @(posedge load) begin
        if (rst_n !== 1'b1 || !low_seen) begin
            ignored_loads++;
        end else begin
            if ($realtime - low_since < WIDTH - TICK)
                fail($sformatf("load was low for %0.3f ns only", $realtime - low_since));
            if (pending)
                fail("load rose again before the last load was copied");
            accepted_loads++;
            pending = 1'b1;
            window_open = 1'b1;
            high_open = 1'b1;
            rise_time = $realtime;
            wanted = {g1_in, g2_in};
            first_copy = ($realtime - edge_time <= HOLD) ? edge_count + 2 : edge_count + 3;
            last_copy = (edge_time + CLOCK - $realtime >= SETUP) ? edge_count + 3 : edge_count + 4;
        end
        low_seen = 1'b0;
    end

    always @(negedge load) begin
        if (high_open && $realtime - rise_time < WIDTH - TICK)
            fail($sformatf("load was high for %0.3f ns only", $realtime - rise_time));
        high_open = 1'b0;
        if (rst_n === 1'b1) begin
            low_seen = 1'b1;
            low_since = $realtime;
        end
    end

    // Words must hold still inside the window
    always @(g1_in or g2_in) begin
        if (window_open && $realtime - rise_time < WINDOW)
            fail($sformatf("words changed %0.3f ns after the rise of load", $realtime - rise_time));
    end

    always @(negedge clk) begin
        if (window_open && $realtime - rise_time >= WINDOW)
            window_open = 1'b0;
    end

    // Outputs move only on a clock edge or on reset
    always @(g1 or g2) begin
        if ($realtime != edge_time && $realtime != reset_time)
            fail($sformatf("outputs changed to %b %b off a clock edge", g1, g2));
    end

    // Compare the outputs with the model between edges
    always @(negedge clk) begin
        checks++;
        if (rst_n !== 1'b1) begin
            if ({g1, g2} !== RESET_PAIR)
                fail($sformatf("outputs %b %b during reset", g1, g2));
        end else if (pending) begin
            if ({g1, g2} === wanted) begin
                if (wanted !== shown && edge_count < first_copy)
                    fail($sformatf("copy came %0d edges early", first_copy - edge_count));
                if (wanted !== shown || edge_count >= last_copy) begin
                    pending = 1'b0;
                    copied_loads++;
                    shown = wanted;
                end
            end else if ({g1, g2} === shown) begin
                if (edge_count >= last_copy) begin
                    fail($sformatf("load of %b %b was not copied", wanted[7:4], wanted[3:0]));
                    pending = 1'b0;
                end
            end else begin
                if ((g1 === wanted[7:4] && g2 === shown[3:0]) || (g1 === shown[7:4] && g2 === wanted[3:0]))
                    fail($sformatf("g1 and g2 changed on different edges, showing %b %b", g1, g2));
                else
                    fail($sformatf("outputs %b %b, expected %b %b", g1, g2, wanted[7:4], wanted[3:0]));
                pending = 1'b0;
                shown = {g1, g2};
            end
        end else if ({g1, g2} !== shown) begin
            fail($sformatf("outputs changed to %b %b with no load", g1, g2));
            shown = {g1, g2};
        end
    end

    // Stimulus helpers
    function automatic real random_ns(input real most);
        random_ns = $dist_uniform(seed, 0, $rtoi(most * 1000.0)) / 1000.0;
    endfunction

    function automatic logic [3:0] other_word(input logic [3:0] word);
        other_word = word ^ 4'($dist_uniform(seed, 1, 15));
    endfunction

    // Raise load on the words already presented, and present the next words
    // right after the window closes, so a late copy would take them.
    task automatic send(input logic [3:0] next1, next2, input real high, input real low);
        expected_loads++;
        load = 1'b1;
        fork
            #(high) load = 1'b0;
            #(WINDOW + TICK) {g1_in, g2_in} = {next1, next2};
            #(high + low);
        join
    endtask

    // Same, with the words wandering after the window
    task automatic send_wandering(input logic [3:0] next1, next2, input real high, input real low);
        real settle;
        settle = WINDOW + 2.0 * TICK + random_ns(high + low - WINDOW - 3.0 * TICK);
        expected_loads++;
        load = 1'b1;
        fork
            #(high) load = 1'b0;
            #(WINDOW + TICK) {g1_in, g2_in} = {other_word(next1), other_word(next2)};
            #(settle) {g1_in, g2_in} = {next1, next2};
            #(high + low);
        join
    endtask

    // Put the next rise of load this far after a clock edge
    task automatic align(input real after_edge);
        @(posedge clk);
        #(after_edge);
    endtask

    task automatic report(input string step);
        $display("tune_reg_tb: %s done at %0.1f ns, %0d loads copied, %0d failures",
                 step, $realtime, copied_loads, failures);
    endtask

    real offsets[6] = '{0.0, 0.25, CLOCK - 0.25, CLOCK - TICK, CLOCK / 2.0, 3.7};
    real high;
    real low;
    logic [3:0] word1;
    logic [3:0] word2;

    initial begin
        // Power-up reset with load low
        {g1_in, g2_in} = 8'b0101_1001;
        #1.0 rst_n = 1'b0;
        #(3.0 * CLOCK + 1.7) rst_n = 1'b1;
        #(WIDTH + 3.1);
        report("power-up reset");

        // Plain loads
        send(4'b0011, 4'b1100, WIDTH + 5.0, WIDTH + 7.0);
        send(4'b1111, 4'b0000, 3.0 * CLOCK, 3.0 * CLOCK);
        send(4'b0000, 4'b1111, 5.0 * CLOCK + 1.3, 4.0 * CLOCK + 2.9);
        send(4'b0110, 4'b0110, WIDTH, WIDTH);
        report("plain loads");

        // Load held high through the release of reset, at several phases
        foreach (offsets[i]) begin
            align(1.1);
            rst_n = 1'b0;
            #(CLOCK);
            {g1_in, g2_in} = {other_word(4'b0111), other_word(4'b1000)};
            load = 1'b1;
            #(WIDTH) load = 1'b0;
            #(CLOCK) load = 1'b1;
            align(offsets[i]);
            rst_n = 1'b1;
            #(8.0 * CLOCK + random_ns(CLOCK)) load = 1'b0;
            #(WIDTH);
            send(other_word(g1_in), other_word(g2_in), WIDTH, WIDTH);
        end
        report("load held through reset");

        // Minimum high and low times, rise at several phases
        foreach (offsets[i]) begin
            align(offsets[i]);
            send(other_word(g1_in), other_word(g2_in), WIDTH, WIDTH);
            send(other_word(g1_in), other_word(g2_in), WIDTH, WIDTH);
            send(other_word(g1_in), other_word(g2_in), WIDTH, WIDTH + random_ns(CLOCK));
        end
        report("minimum load timing");

        // Random legal sequences
        for (int n = 0; n < RANDOM_LOADS; n++) begin
            word1 = other_word(g1_in);
            word2 = other_word(g2_in);
            high = WIDTH + random_ns(6.0 * CLOCK);
            low = WIDTH + random_ns(6.0 * CLOCK);
            if ($dist_uniform(seed, 0, 3) == 0)
                send_wandering(word1, word2, high, low);
            else
                send(word1, word2, high, low);

            // Reset now and then, with load pulsed or held across it
            if ($dist_uniform(seed, 0, 24) == 0) begin
                rst_n = 1'b0;
                #(random_ns(2.0 * CLOCK) + TICK);
                if ($dist_uniform(seed, 0, 1) == 0) begin
                    load = 1'b1;
                    #(random_ns(3.0 * CLOCK) + TICK) rst_n = 1'b1;
                    #(WIDTH + random_ns(4.0 * CLOCK)) load = 1'b0;
                end else begin
                    load = 1'b1;
                    #(random_ns(CLOCK) + TICK) load = 1'b0;
                    #(random_ns(CLOCK) + TICK) rst_n = 1'b1;
                end
                #(WIDTH + random_ns(2.0 * CLOCK));
            end
        end
        report("random sequences");

        // Every legal load must have been taken and copied
        #(4.0 * CLOCK);
        if (pending)
            fail("the last load was never copied");
        if (accepted_loads != expected_loads)
            fail($sformatf("%0d loads accepted, %0d sent", accepted_loads, expected_loads));
        if (copied_loads != expected_loads)
            fail($sformatf("%0d loads copied, %0d sent", copied_loads, expected_loads));
        $display("tune_reg_tb: %0d loads sent, %0d copied, %0d ignored, %0d samples",
                 expected_loads, copied_loads, ignored_loads, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
