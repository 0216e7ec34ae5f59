// ==============================================================================
// sigzbp_model.sv        real-number model of the band-pass channel
// ==============================================================================

// Voltages are differential and taken about vcm. Capacitors are those of one
// half. Every parameter comes from a block run at the corner being modelled,
// so none has a usable default.

module sigzbp_model #(
    // drawn capacitors, farads
    parameter real C1   = 0.0,
    parameter real C2   = 0.0,
    parameter real K2   = 0.0,    // input into integrator 1, unswitched
    parameter real K3   = 0.0,    // input into integrator 2, unswitched
    parameter real K46  = 0.0,    // output into integrator 1, delay-free inverting
    parameter real K6   = 0.0,    // output into integrator 1, delayed non-inverting
    parameter real K5   = 0.0,    // V1 into integrator 2, delayed non-inverting

    // summing nodes and outputs: wiring, OTA input and OTA output
    parameter real CS1  = 0.0,
    parameter real CS2  = 0.0,
    parameter real CO1  = 0.0,
    parameter real CO2  = 0.0,
    parameter real CADC = 0.0,    // ADC sampling capacitor, on the output in phase 1

    // OTA
    parameter real GAIN  = 0.0,   // DC gain at the output common mode, V/V
    parameter real SWING = 0.0,   // differential output where the tanh saturates, V
    parameter real GM    = 0.0,   // input transconductance of one side, S
    parameter real ISLEW = 0.0,   // output current of one side with the pair steered, A
    parameter real TSET  = 0.0    // settling time within a phase, s
) (
    input  logic pd,
    input  logic p1,
    input  logic p2,
    input  real  vin,
    output real  v1,
    output real  vout
);

    // ------------------------------------------------------------------ state

    real s1, s2;        // summing nodes
    real held5;         // V1 on the k5 branch, sampled in phase 2
    real held6;         // output on the k6 branch, sampled in phase 2
    real vin_last;      // input at the end of the last phase

    // ------------------------------------------------------------------ OTA

    // Summing-node voltage that holds an output, from the tanh transfer
    // vout = SWING tanh(-GAIN s / SWING).
    function automatic real error_of(input real out);
        real ratio;
        ratio = out / SWING;
        if (ratio > 0.999999) ratio = 0.999999;
        if (ratio < -0.999999) ratio = -0.999999;
        return -SWING / GAIN * $atanh(ratio);
    endfunction

    function automatic real error_slope(input real out);
        real ratio;
        ratio = out / SWING;
        if (ratio > 0.999999) ratio = 0.999999;
        if (ratio < -0.999999) ratio = -0.999999;
        return -1.0 / (GAIN * (1.0 - ratio * ratio));
    endfunction

    // Output that puts a summing-node charge in balance:
    // total * s(out) - feedback * out = charge.
    function automatic real settle(input real total, input real feedback, input real charge);
        real out, residual;
        out = -charge / feedback;
        for (int step = 0; step < 20; step++) begin
            residual = total * error_of(out) - feedback * out - charge;
            out = out - residual / (total * error_slope(out) - feedback);
            if (out > SWING) out = 0.999999 * SWING;
            if (out < -SWING) out = -0.999999 * SWING;
        end
        return out;
    endfunction

    // Output at the end of a phase, from its start toward its target. Each
    // side gives ISLEW tanh(GM vid / 2 ISLEW), so with x = target - out
    // dx/dt = -(x / tau) for small x and the output slews for large x, and
    // sinh(x / knee) = sinh(x0 / knee) exp(-t / tau) holds throughout.
    function automatic real settled(input real start, input real target, input real feedback,
                                    input real summing, input real load);
        real beta, tau, knee, step, left;
        beta = feedback / (feedback + summing);
        tau  = (load + feedback * summing / (feedback + summing)) / (beta * GM);
        knee = 2.0 * ISLEW / (GM * beta);
        step = (target - start) / knee;

        // far into slewing sinh overflows, and asinh(exp(z) / 2) is z
        if (step > 30.0 || step < -30.0) begin
            left = (step > 0.0 ? step : -step) - TSET / tau;
            if (left < 30.0) left = $asinh($exp(left) / 2.0);
            return target - (step > 0.0 ? knee : -knee) * left;
        end
        return target - knee * $asinh($sinh(step) * $exp(-TSET / tau));
    endfunction

    // ------------------------------------------------------------------ checks

    initial begin
        if (C1 <= 0.0 || C2 <= 0.0 || K46 <= 0.0 || K5 <= 0.0 || GAIN <= 0.0 ||
            SWING <= 0.0 || GM <= 0.0 || ISLEW <= 0.0 || TSET <= 0.0)
            $fatal(1, "sigzbp_model: parameters not given");
    end

    // ------------------------------------------------------------------ reset

    always @(posedge pd) begin
        s1 = 0.0; s2 = 0.0; v1 = 0.0; vout = 0.0;
        held5 = 0.0; held6 = 0.0; vin_last = 0.0;
    end

    // ------------------------------------------------------------------ phase 2

    // Both integrators follow the input through k2 and k3, k5 samples V1 and
    // k6 samples the output. k4 + k6 is discharged.
    always @(negedge p2) if (!pd) begin
        real total1, total2, before1, before2, target1, target2;

        total1  = C1 + K2 + CS1;
        before1 = total1 * s1 - C1 * v1 - K2 * vin_last;
        target1 = settle(total1, C1, before1 + K2 * vin);
        v1      = settled(v1, target1, C1, K2 + CS1, CO1 + K5);
        s1      = (before1 + K2 * vin + C1 * v1) / total1;

        total2  = C2 + K3 + CS2;
        before2 = total2 * s2 - C2 * vout - K3 * vin_last;
        target2 = settle(total2, C2, before2 + K3 * vin);
        vout    = settled(vout, target2, C2, K3 + CS2, CO2 + K6);
        s2      = (before2 + K3 * vin + C2 * vout) / total2;

        held5    = v1;
        held6    = vout;
        vin_last = vin;
    end

    // ------------------------------------------------------------------ phase 1

    // Integrator 2 takes k5's charge first, because the delay-free k4 + k6
    // branch gives integrator 1 the output at the end of this same phase.
    always @(negedge p1) if (!pd) begin
        real total1, total2, before1, before2, target1, target2;

        total2  = C2 + K3 + K5 + CS2;
        before2 = (C2 + K3 + CS2) * s2 - C2 * vout - K3 * vin_last - K5 * held5;
        target2 = settle(total2, C2, before2 + K3 * vin);
        vout    = settled(vout, target2, C2, K3 + K5 + CS2, CO2 + K46 + CADC);
        s2      = (before2 + K3 * vin + C2 * vout) / total2;

        total1  = C1 + K2 + K46 + K6 + CS1;
        before1 = (C1 + K2 + CS1) * s1 - C1 * v1 - K2 * vin_last - K6 * held6;
        target1 = settle(total1, C1, before1 + K2 * vin + K46 * vout);
        v1      = settled(v1, target1, C1, K2 + K46 + K6 + CS1, CO1);
        s1      = (before1 + K2 * vin + K46 * vout + C1 * v1) / total1;

        vin_last = vin;
    end

endmodule
