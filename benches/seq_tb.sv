`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 26.0;
    localparam int SLOTS = 40000;
    localparam int DEFAULT_SEED = 1;
    localparam int WAKE_EDGES = 18;
    localparam int SYNC_EDGES = 2;
    localparam int RELEASE_EDGES = 2;
    localparam int SHOWN_FAILURES = 10;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic bias_on, drive_on, ready;

    skitra_seq dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .wake(wake),
        .bias_on(bias_on),
        .drive_on(drive_on),
        .ready(ready)
    );

    integer seed;

    // reference model
    int release_edges;
    int high_edges [0:SYNC_EDGES];
    logic expect_bias, expect_ready;

    // figures
    int failures = 0;
    int checks = 0;
    int unknown_outputs = 0;
    int wake_cycles_min = 0;
    int wake_cycles_max = 0;

    // wake-up timing
    int wake_ups = 0;
    logic wake_timed = 1'b0;
    int wake_edges;
    logic last_ready = 1'b0;

    // stimulus state
    logic clock_ran;
    int stop_left = 0;
    int reset_left = 0;
    int wake_left = 0;
    real wake_at, glitch_at, glitch_width, reset_at, release_at;

    // coverage
    int stops_off = 0;
    int stops_bias = 0;
    int stops_on = 0;
    int stops_after_ready = 0;
    int resets_stopped = 0;
    int glitches = 0;

    function automatic int unsigned pick(input int unsigned range);
        pick = $unsigned($random(seed)) % range;
    endfunction

    // a time between two offsets into the slot, in ns, to the picosecond
    function automatic real offset(input real earliest, input real latest);
        offset = earliest + pick($rtoi((latest - earliest) * 1000.0) + 1) / 1000.0;
    endfunction

    task automatic model_reset();
        release_edges = 0;
        for (int i = 0; i <= SYNC_EDGES; i++) high_edges[i] = 0;
        expect_bias = 1'b0;
        expect_ready = 1'b0;
    endtask

    // high_edges[0] counts the edges in a row that sampled wake high, and
    // high_edges[SYNC_EDGES] is that count as it leaves the synchroniser
    task automatic model_edge();
        if (!rst_n) return;
        if (release_edges < RELEASE_EDGES) begin
            release_edges++;
            return;
        end
        for (int i = SYNC_EDGES; i > 0; i--) high_edges[i] = high_edges[i - 1];
        high_edges[0] = wake ? high_edges[0] + 1 : 0;
        expect_bias = high_edges[SYNC_EDGES] > 0;
        expect_ready = high_edges[SYNC_EDGES] >= WAKE_EDGES - SYNC_EDGES;
    endtask

    task automatic check(input string what);
        logic [2:0] seen, wanted;
        seen = {bias_on, drive_on, ready};
        wanted = {expect_bias, expect_ready, expect_ready};
        checks++;
        for (int i = 0; i < 3; i++)
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1) unknown_outputs++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("failure at %0.3f ns (%s): bias_on drive_on ready = %b %b %b, model %b %b %b",
                         $realtime, what, seen[2], seen[1], seen[0], wanted[2], wanted[1], wanted[0]);
        end
    endtask

    // a wake-up is timed only from a synchroniser that holds low samples
    // alone, because a high level still inside it would set ready early
    task automatic set_wake(input logic level);
        wake = level;
        if (level)
            wake_timed = rst_n && release_edges == RELEASE_EDGES && high_edges[0] == 0 && high_edges[1] == 0;
        else
            wake_timed = 1'b0;
        wake_edges = 0;
    endtask

    task automatic fall_reset();
        rst_n = 1'b0;
        model_reset();
        wake_timed = 1'b0;
        if (!clock_ran || stop_left > 0) resets_stopped++;
        #1 check("1 ns after rst_n fell");
    endtask

    task automatic edge_step();
        logic ready_before;
        ready_before = expect_ready;
        clock_ran = stop_left == 0;
        if (clock_ran) begin
            model_edge();
            if (wake_timed) wake_edges++;
            ref_clk = 1'b1;
        end else begin
            stop_left--;
        end
        #1 check(clock_ran ? "cycle" : "cycle, ref_clk stopped");

        if (wake_timed && ready === 1'b1 && last_ready === 1'b0) begin
            if (wake_ups == 0 || wake_edges < wake_cycles_min) wake_cycles_min = wake_edges;
            if (wake_ups == 0 || wake_edges > wake_cycles_max) wake_cycles_max = wake_edges;
            wake_ups++;
            wake_timed = 1'b0;
        end
        last_ready = ready;

        // clock stops
        if (clock_ran) begin
            if (ready_before && !expect_ready) begin
                if (pick(2) == 0) begin
                    stop_left = 1 + pick(60);
                    stops_after_ready++;
                end
            end else if (expect_ready) begin
                if (pick(150) == 0) begin
                    stop_left = 1 + pick(60);
                    stops_on++;
                end
            end else if (expect_bias) begin
                if (pick(40) == 0) begin
                    stop_left = 1 + pick(60);
                    stops_bias++;
                end
            end else if (pick(150) == 0) begin
                stop_left = pick(10) == 0 ? 1 + pick(500) : 1 + pick(60);
                stops_off++;
            end
        end
    endtask

    task automatic plan_events();
        wake_at = 0.0;
        glitch_at = 0.0;
        reset_at = 0.0;
        release_at = 0.0;

        if (wake_left == 0) begin
            wake_at = offset(2.0, PERIOD - 2.0);
            if (!wake)
                wake_left = pick(100) < 65 ? 20 + pick(70) : 1 + pick(19);
            else
                wake_left = 1 + pick(40);
        end else begin
            wake_left--;
            if (pick(150) == 0) begin
                glitch_at = offset(2.0, PERIOD - 7.0);
                glitch_width = offset(0.5, 4.0);
                glitches++;
            end
        end

        if (rst_n) begin
            if (pick(400) == 0) begin
                reset_at = offset(2.0, PERIOD - 6.0);
                reset_left = pick(5);
                if (reset_left == 0) release_at = offset(reset_at + 1.5, PERIOD - 2.0);
            end
        end else if (reset_left == 0) begin
            release_at = offset(2.0, PERIOD - 2.0);
        end else begin
            reset_left--;
        end
    endtask

    // one period of ref_clk, running or stopped
    task automatic slot();
        edge_step();
        plan_events();
        fork
            #(PERIOD / 2.0 - 1.0) ref_clk = 1'b0;
            #(PERIOD - 1.0);
            if (wake_at > 0.0) #(wake_at - 1.0) set_wake(!wake);
            if (glitch_at > 0.0) begin
                #(glitch_at - 1.0) set_wake(!wake);
                #(glitch_width) set_wake(!wake);
            end
            if (reset_at > 0.0) #(reset_at - 1.0) fall_reset();
            if (release_at > 0.0) #(release_at - 1.0) rst_n = 1'b1;
        join
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = DEFAULT_SEED;
        model_reset();

        // rst_n falls before ref_clk has ever run
        clock_ran = 1'b0;
        #5 fall_reset();
        #4;
        stop_left = 4;
        reset_left = 6;

        for (int n = 0; n < SLOTS; n++) slot();

        $display("coverage: %0d wake-ups timed, %0d clock stops after ready fell, %0d in BIAS, %0d in ON, %0d in OFF",
                 wake_ups, stops_after_ready, stops_bias, stops_on, stops_off);
        $display("coverage: %0d rst_n falls with ref_clk stopped, %0d wake pulses between edges",
                 resets_stopped, glitches);
        if (stops_after_ready == 0 || stops_bias == 0 || stops_on == 0 || stops_off == 0 || resets_stopped == 0) begin
            $display("failure: the random run missed a required case");
            failures++;
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (wake_ups > 0) begin
            $display("wake_cycles_min = %0d", wake_cycles_min);
            $display("wake_cycles_max = %0d", wake_cycles_max);
        end else begin
            $display("no wake-up completed, wake cycles not measured");
        end
        $finish;
    end

endmodule
