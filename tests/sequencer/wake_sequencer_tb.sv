// Self-checking testbench and reset test of the wake-up sequencer.
`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;  // ns, 32.768 kHz
    localparam int WAKE_CYCLES = 16;
    localparam int SHORT_CYCLES = 3;           // second instance checks the parameter
    localparam int SYNC_EDGES = 2;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic pd;                                  // left unknown until power-down is applied
    logic rst_mem, mask, short_rst_mem, short_mask;

    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;
    int main_fall, short_fall;
    bit pd_applied = 1'b0;

    wake_sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk(clk), .pd(pd), .rst_mem(rst_mem), .mask(mask)
    );

    wake_sequencer #(.WAKE_CYCLES(SHORT_CYCLES)) short_dut (
        .clk(clk), .pd(pd), .rst_mem(short_rst_mem), .mask(short_mask)
    );

    // CLOCK
    initial forever begin
        wait (clock_on);
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
    end

    // RESET TEST
    always @(posedge pd) pd_applied = 1'b1;

    // Icarus 13 reports $isunknown of a concatenation as true, so the reduction XOR is used.
    task automatic sample_outputs();
        if (pd_applied) begin
            samples++;
            if ((^{rst_mem, mask, short_rst_mem, short_mask}) === 1'bx) begin
                unknown_outputs++;
                $display("%t: unknown output %b%b %b%b", $realtime,
                         rst_mem, mask, short_rst_mem, short_mask);
            end
            if (rst_mem !== mask || short_rst_mem !== short_mask) begin
                failures++;
                $display("%t: rst_mem and mask differ", $realtime);
            end
        end
    endtask

    initial forever #1000 sample_outputs();
    always @(clk or pd) #0.1 sample_outputs();

    // CHECKS
    task automatic expect_outputs(input logic level, input logic short_level, input string what);
        if (rst_mem !== level || mask !== level) begin
            failures++;
            $display("%t: %s: rst_mem %b mask %b, expected %b", $realtime, what,
                     rst_mem, mask, level);
        end
        if (short_rst_mem !== short_level || short_mask !== short_level) begin
            failures++;
            $display("%t: %s: short instance rst_mem %b mask %b, expected %b", $realtime,
                     what, short_rst_mem, short_mask, short_level);
        end
    endtask

    // Releases pd at the given phase after a rising edge, then checks the outputs just after
    // each of the following edges. Both must fall exactly on edge SYNC_EDGES + WAKE_CYCLES.
    task automatic release_and_count(input real phase, input int edges, input string what);
        @(posedge clk);
        #(phase * PERIOD) pd = 1'b0;
        #1 expect_outputs(1'b1, 1'b1, {what, ", just after release"});
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            @(posedge clk);
            #1 expect_outputs(edge_index < SYNC_EDGES + WAKE_CYCLES,
                              edge_index < SYNC_EDGES + SHORT_CYCLES,
                              $sformatf("%s, edge %0d", what, edge_index));
        end
    endtask

    task automatic assert_pd(input real phase, input string what);
        @(posedge clk);
        #(phase * PERIOD) pd = 1'b1;
        #1 expect_outputs(1'b1, 1'b1, what);
    endtask

    // STIMULUS
    initial begin
        $timeformat(-9, 1, " ns", 12);
        #1000 pd = 1'b1;
        #1 expect_outputs(1'b1, 1'b1, "pd applied without clock");
        #2000 clock_on = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1 expect_outputs(1'b1, 1'b1, "pd held high");
        end

        // normal release at an odd phase, then low until pd returns
        release_and_count(0.37, SYNC_EDGES + WAKE_CYCLES + 10, "first release");
        assert_pd(0.61, "pd after wake-up");
        repeat (3) begin
            @(posedge clk);
            #1 expect_outputs(1'b1, 1'b1, "pd high again");
        end

        // pd asserted mid-count restarts the count
        release_and_count(0.83, 9, "release before pd mid-count");
        assert_pd(0.21, "pd mid-count");
        repeat (2) begin
            @(posedge clk);
            #1 expect_outputs(1'b1, 1'b1, "pd high mid-count");
        end
        release_and_count(0.52, SYNC_EDGES + WAKE_CYCLES + 4, "release after pd mid-count");

        // a pd pulse shorter than a clock period
        assert_pd(0.66, "pd before short pd pulse");
        release_and_count(0.13, 11, "release before short pd pulse");
        @(posedge clk);
        #(0.3 * PERIOD) pd = 1'b1;
        #1 expect_outputs(1'b1, 1'b1, "short pd pulse");
        #(0.2 * PERIOD) pd = 1'b0;
        for (int edge_index = 1; edge_index <= SYNC_EDGES + WAKE_CYCLES + 2; edge_index++) begin
            @(posedge clk);
            #1 expect_outputs(edge_index < SYNC_EDGES + WAKE_CYCLES,
                              edge_index < SYNC_EDGES + SHORT_CYCLES,
                              $sformatf("after short pd pulse, edge %0d", edge_index));
        end

        // clock stopped mid-count, then restarted
        assert_pd(0.45, "pd before stopped clock");
        @(posedge clk);
        #(0.7 * PERIOD) pd = 1'b0;
        repeat (6) @(posedge clk);
        clock_on = 1'b0;
        repeat (200) begin
            #10000 expect_outputs(1'b1, 1'b0, "clock stopped mid-count");
        end
        clock_on = 1'b1;
        for (int edge_index = 7; edge_index <= SYNC_EDGES + WAKE_CYCLES + 3; edge_index++) begin
            @(posedge clk);
            #1 expect_outputs(edge_index < SYNC_EDGES + WAKE_CYCLES, 1'b0,
                              $sformatf("clock restarted, edge %0d", edge_index));
        end

        // release with no clock at all
        assert_pd(0.9, "pd before missing clock");
        @(posedge clk);
        clock_on = 1'b0;
        #(0.8 * PERIOD) pd = 1'b0;
        repeat (100) begin
            #10000 expect_outputs(1'b1, 1'b1, "no clock after release");
        end

        // release on a clock edge, which the flip-flops may take on this edge or the next
        pd = 1'b1;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        @(posedge clk) pd = 1'b0;
        main_fall = 0;
        short_fall = 0;
        for (int edge_index = 1; edge_index <= SYNC_EDGES + WAKE_CYCLES + 2; edge_index++) begin
            @(posedge clk);
            #1 begin
                if (rst_mem === 1'b0 && main_fall == 0) main_fall = edge_index;
                if (short_rst_mem === 1'b0 && short_fall == 0) short_fall = edge_index;
            end
        end
        if (main_fall != SYNC_EDGES + WAKE_CYCLES - 1 && main_fall != SYNC_EDGES + WAKE_CYCLES) begin
            failures++;
            $display("release on an edge: outputs fell on edge %0d", main_fall);
        end
        if (main_fall - short_fall != WAKE_CYCLES - SHORT_CYCLES) begin
            failures++;
            $display("release on an edge: short instance fell on edge %0d", short_fall);
        end

        if (samples == 0) begin
            failures++;
            $display("reset test took no samples");
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // WATCHDOG
    initial begin
        #50_000_000 $fatal(1, "testbench timed out");
    end

endmodule
