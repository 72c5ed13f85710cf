// Real-number model of the neuron channel, written as the equations of its DPI blocks.
`timescale 1ns / 1ps

module neuron_channel_model (
    input  logic spike_in,
    input  logic pd,
    input  logic rst_mem,
    input  logic mask,
    input  logic [2:0] tau_trim,
    output logic spike_out
);

    // SYNAPSE PARAMETERS
    real tau_syn;           // s
    real syn_gain;          // A, I_g referred to the output
    real syn_pulse;         // aΔt = I_w·Δt/(I_tau·τ), growth of x + ln x in one input pulse
    real syn_floor;         // x with the integrating node at vdda
    real syn_rest;          // A, output current at rest, offset copy included
    real tau_step [8];      // tau at each trim code over tau at code 4, where tau_syn is fitted

    // MEMBRANE PARAMETERS
    real mem_cap;           // F
    real mem_leak;          // A
    real mem_gain_v;        // V, membrane voltage where the input splits evenly
    real mem_split_v;       // V, U_T/κ of the input pair
    real mem_threshold_v;   // V
    real refr_time;         // s

    // ADAPTATION PARAMETERS
    real tau_adapt;         // s
    real adapt_gain;        // A, I_g referred to the output
    real adapt_pulse;       // growth of x + ln x at each spike
    real adapt_floor;       // x with the adaptation node at vssa

    real out_width;         // s
    real time_step;         // s

    // STATE
    real x_syn;             // I_syn over syn_gain
    real x_adapt;
    real i_syn;             // A, into the membrane's input node
    real i_adapt;           // A, out of it
    real i_in;
    real v_mem;
    real refr_end;          // s
    real out_end;           // s
    real syn_decay;
    real syn_strength;      // syn_pulse at the present code
    real adapt_decay;
    int  spikes;            // internal spikes, masked ones included
    bit  ready = 1'b0;

    // PARAMETERS
    // Each value comes from the command line (+name=value), written from a plusarg file.
    function automatic real positive(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "parameter %s is missing", name);
        if (!(value > 0.0) || value != value || value > 1.0e30)
            $fatal(1, "parameter %s = %g is not a positive number", name, value);
        return value;
    endfunction

    task automatic load_parameters();
        tau_syn = positive("tau_syn");
        syn_gain = positive("syn_gain");
        syn_pulse = positive("syn_pulse");
        syn_floor = positive("syn_floor");
        syn_rest = positive("syn_rest");
        mem_cap = positive("mem_cap");
        mem_leak = positive("mem_leak");
        mem_gain_v = positive("mem_gain_v");
        mem_split_v = positive("mem_split_v");
        mem_threshold_v = positive("mem_threshold_v");
        refr_time = positive("refr_time");
        tau_adapt = positive("tau_adapt");
        adapt_gain = positive("adapt_gain");
        adapt_pulse = positive("adapt_pulse");
        adapt_floor = positive("adapt_floor");
        out_width = positive("out_width");
        time_step = positive("time_step");
        foreach (tau_step[code])
            tau_step[code] = positive($sformatf("tau_step%0d", code));
        if (tau_step[4] != 1.0)
            $fatal(1, "tau_step4 = %g, but tau_syn is fitted at code 4", tau_step[4]);
        for (int code = 1; code < 8; code++)
            if (!(tau_step[code] > tau_step[code - 1]))
                $fatal(1, "tau_step%0d does not exceed tau_step%0d", code, code - 1);
        if (time_step > 0.01 * tau_syn * tau_step[0] || time_step > 0.05 * refr_time)
            $fatal(1, "time_step %g s is too coarse for tau_syn and refr_time", time_step);
    endtask

    // TRIM
    // The code scales the integrating node's capacitance, so tau grows with its step and the pulse
    // strength aΔt = κ·I_w·Δt/(C·U_T) falls by the same factor. I_g and the mean response stay.
    task automatic apply_trim();
        syn_decay = $exp(-time_step / (tau_syn * tau_step[tau_trim]));
        syn_strength = syn_pulse / tau_step[tau_trim];
    endtask

    // DPI PULSE
    // While a pulse lasts, x + ln x grows by the pulse strength. Newton's method on y + ln y = c.
    function automatic real dpi_pulse(input real x, input real strength);
        real target, y, step;
        target = x + $ln(x) + strength;
        y = (target > 1.0) ? target : $exp(target);
        for (int iteration = 0; iteration < 60; iteration++) begin
            step = (y + $ln(y) - target) / (1.0 + 1.0 / y);
            y = (y - step > 0.0) ? y - step : 0.5 * y;
            if (step < 1.0e-12 * y && step > -1.0e-12 * y)
                return y;
        end
        $fatal(1, "dpi_pulse did not converge from x = %g", x);
    endfunction

    // INITIAL STATE
    initial begin
        load_parameters();
        apply_trim();
        adapt_decay = $exp(-time_step / tau_adapt);
        x_syn = syn_floor;
        x_adapt = adapt_floor;
        v_mem = 0.0;
        refr_end = 0.0;
        out_end = 0.0;
        spikes = 0;
        spike_out = 1'b0;
        ready = 1'b1;
    end

    always @(tau_trim)
        if (ready)
            apply_trim();

    // SYNAPSE INPUT
    // The reset cuts the input path, and power-down pins the integrating node.
    always @(posedge spike_in)
        if (ready && !pd && !rst_mem)
            x_syn = dpi_pulse(x_syn, syn_strength);

    // TIME STEP
    initial begin
        wait (ready);
        forever begin
            #(time_step * 1.0e9);
            advance($realtime * 1.0e-9);
        end
    end

    task automatic advance(input real now);
        if (pd) begin
            x_syn = syn_floor;
            x_adapt = adapt_floor;
            v_mem = 0.0;
            refr_end = 0.0;
            out_end = 0.0;
            spike_out = 1'b0;
            return;
        end

        // Decays between events
        x_syn = (x_syn * syn_decay > syn_floor) ? x_syn * syn_decay : syn_floor;
        x_adapt = (x_adapt * adapt_decay > adapt_floor) ? x_adapt * adapt_decay : adapt_floor;
        i_syn = syn_rest + syn_gain * (x_syn - syn_floor);
        i_adapt = adapt_gain * x_adapt;
        i_in = (i_syn > i_adapt) ? i_syn - i_adapt : 0.0;

        // Membrane: C dV/dt = I_in/(1 + exp((V - V_gain)/U)) - I_leak
        if (rst_mem || now < refr_end) begin
            v_mem = 0.0;
        end else begin
            v_mem += time_step * (i_in / (1.0 + $exp((v_mem - mem_gain_v) / mem_split_v)) - mem_leak) / mem_cap;
            if (v_mem < 0.0)
                v_mem = 0.0;
        end

        // Spike, refractory time and adaptation step
        if (v_mem >= mem_threshold_v) begin
            v_mem = 0.0;
            refr_end = now + refr_time;
            x_adapt = dpi_pulse(x_adapt, adapt_pulse);
            spikes++;
            if (!mask) begin
                spike_out = 1'b1;
                out_end = now + out_width;
            end
        end
        if (mask || now >= out_end)
            spike_out = 1'b0;
    endtask

endmodule
