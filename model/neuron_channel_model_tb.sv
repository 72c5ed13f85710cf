// Channel bench around the model: wake-up through the sequencer RTL, then a train of input events.
`timescale 1ns / 1ps

module neuron_channel_model_tb;

    // Clock, power-down and input timing of the transistor rig (benches/rig.inc, benches/channel.sp)
    localparam real CLOCK_START = 15.0e3;     // ns
    localparam real CLOCK_HIGH = 15.25e3;
    localparam real CLOCK_PERIOD = 30.518e3;
    localparam int  CLOCK_CYCLES = 26;
    localparam real PD_RELEASE = 100.0e3;
    localparam real INPUT_START = 13.0e3;
    localparam real INPUT_WIDTH = 1.0e3;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic spike_in = 1'b0;
    logic rst_mem, mask, spike_out;
    logic [2:0] tau_trim = 3'd4;              // untrimmed unless +tau_trim gives a code

    real rate_hz;                             // input rate outside the step
    real step_rate_hz;                        // input rate from step_up_s to step_down_s
    real step_up_s = -1.0;
    real step_down_s = 1.0e9;
    real stop_s;
    real mean_from_s = -1.0;                  // window of the mean synaptic current
    real mean_to_s = -1.0;
    real syn_charge = 0.0;                    // C, integral of i_syn over the window

    wake_sequencer sequencer (.clk(clk), .pd(pd), .rst_mem(rst_mem), .mask(mask));

    neuron_channel_model dut (
        .spike_in(spike_in), .pd(pd), .rst_mem(rst_mem), .mask(mask), .tau_trim(tau_trim),
        .spike_out(spike_out)
    );

    // SETTINGS
    initial begin
        int code;
        if ($value$plusargs("tau_trim=%d", code)) begin
            if (code < 0 || code > 7)
                $fatal(1, "+tau_trim must be a code from 0 to 7");
            tau_trim = code[2:0];
        end
        if (!$value$plusargs("rate_hz=%f", rate_hz) || !(rate_hz > 0.0))
            $fatal(1, "+rate_hz must be a positive rate");
        if (!$value$plusargs("stop_s=%f", stop_s) || !(stop_s > PD_RELEASE * 1.0e-9))
            $fatal(1, "+stop_s must end after the power-down release");
        step_rate_hz = rate_hz;
        if ($value$plusargs("step_rate_hz=%f", step_rate_hz)) begin
            if (!(step_rate_hz > 0.0) || !$value$plusargs("step_up_s=%f", step_up_s))
                $fatal(1, "a rate step needs a positive +step_rate_hz and +step_up_s");
            void'($value$plusargs("step_down_s=%f", step_down_s));
        end
        if ($value$plusargs("mean_from_s=%f", mean_from_s)) begin
            if (!$value$plusargs("mean_to_s=%f", mean_to_s) || !(mean_to_s > mean_from_s) || mean_to_s > stop_s)
                $fatal(1, "+mean_to_s must follow +mean_from_s inside the run");
        end
    end

    // CLOCK
    initial begin
        #(CLOCK_START);
        repeat (CLOCK_CYCLES) begin
            clk = 1'b1;
            #(CLOCK_HIGH);
            clk = 1'b0;
            #(CLOCK_PERIOD - CLOCK_HIGH);
        end
    end

    // POWER-DOWN
    // pd rises after time 0, so the sequencer's asynchronous set sees an edge.
    initial begin
        #1 pd = 1'b1;
        #(PD_RELEASE - 1.0) pd = 1'b0;
    end

    // INPUT EVENTS
    function automatic real rate_at(input real time_s);
        return (time_s >= step_up_s && time_s < step_down_s) ? step_rate_hz : rate_hz;
    endfunction

    initial begin
        real next_s;
        next_s = INPUT_START * 1.0e-9;
        forever begin
            #(next_s * 1.0e9 - $realtime);
            spike_in = 1'b1;
            #(INPUT_WIDTH);
            spike_in = 1'b0;
            next_s += 1.0 / rate_at(next_s);
        end
    end

    // RECORD
    always @(negedge mask)
        $display("mask_release %.9e", $realtime * 1.0e-9);

    always @(posedge spike_out)
        $display("spike_out %.9e", $realtime * 1.0e-9);

    initial begin
        real now;
        wait (dut.ready);
        forever begin
            #(dut.time_step * 1.0e9);
            now = $realtime * 1.0e-9;
            if (now > mean_from_s && now <= mean_to_s)
                syn_charge += dut.i_syn * dut.time_step;
        end
    end

    initial begin
        wait (dut.ready);
        #(stop_s * 1.0e9);
        if (mean_to_s > mean_from_s)
            $display("syn_mean %.9e", syn_charge / (mean_to_s - mean_from_s));
        $display("internal_spikes %0d", dut.spikes);
        $display("end %.9e", $realtime * 1.0e-9);
        $finish;
    end

endmodule
