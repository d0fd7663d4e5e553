// Abetrim real-number model
`timescale 1ns/1ps

module abetrim_model (
    input  logic clk,
    input  real  vin,
    output logic bs
);

    // Capacitors, F
    real cs1 = 0.5e-12;
    real ci1 = 2.0e-12;
    real cg = 12.8e-15;
    real cs2 = 0.5e-12;
    real cd2 = 0.25e-12;
    real ci2 = 1.0e-12;

    // DAC reference: the analog rails, so full scale is +-vref differential
    real vref = 1.8;

    // OTAs: DC gain, closed-loop time constant, slew rate (V/s), differential swing (V)
    real gain1 = 1.0e6;
    real gain2 = 1.0e6;
    real tau1 = 0.0;
    real tau2 = 0.0;
    real slew1 = 1.0e12;
    real slew2 = 1.0e12;
    real swing1 = 10.0;
    real swing2 = 10.0;
    real phase = 22.0e-9;

    // Offsets (V): OTA1 after trim, OTA2, latch threshold and hysteresis
    real vos1 = 0.0;
    real vos2 = 0.0;
    real latch_vos = 0.0;
    real latch_hyst = 0.0;

    // Thermal noise per clock (V rms): input-referred sampling and OTA noise, latch noise
    real noise1 = 0.0;
    real noise_latch = 0.0;
    integer seed = 1;

    // Static transfer curves of OTA1 and OTA2, as the differential output and
    // the input that holds it (V), output ascending. An OTA without a curve
    // keeps its DC gain.
    localparam integer CURVE_POINTS = 4096;
    real curve_out [1:2][0:CURVE_POINTS-1];
    real curve_in [1:2][0:CURVE_POINTS-1];
    integer curve_size [1:2];

    // Integrator states, differential (V)
    real v1 = 0.0;
    real v2 = 0.0;
    real dac;

    // Read the parameters given on the command line
    initial begin
        void'($value$plusargs("cs1=%f", cs1));
        void'($value$plusargs("ci1=%f", ci1));
        void'($value$plusargs("cg=%f", cg));
        void'($value$plusargs("cs2=%f", cs2));
        void'($value$plusargs("cd2=%f", cd2));
        void'($value$plusargs("ci2=%f", ci2));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("tau1=%f", tau1));
        void'($value$plusargs("tau2=%f", tau2));
        void'($value$plusargs("slew1=%f", slew1));
        void'($value$plusargs("slew2=%f", slew2));
        void'($value$plusargs("swing1=%f", swing1));
        void'($value$plusargs("swing2=%f", swing2));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("vos1=%f", vos1));
        void'($value$plusargs("vos2=%f", vos2));
        void'($value$plusargs("latch_vos=%f", latch_vos));
        void'($value$plusargs("latch_hyst=%f", latch_hyst));
        void'($value$plusargs("noise1=%f", noise1));
        void'($value$plusargs("noise_latch=%f", noise_latch));
        void'($value$plusargs("seed=%d", seed));
        read_curve(1, "curve1=%s");
        read_curve(2, "curve2=%s");
        bs = 1'b0;
    end

    // Read an OTA's curve, lines of output and input, if its plusarg is given.
    // Any fault in the file stops the run, so that a bad curve never falls
    // back to the DC gain unnoticed.
    task automatic read_curve(input integer ota, input string plusarg);
        string path;
        integer file, count, size;
        real output_v, input_v;
        curve_size[ota] = 0;
        if (!$value$plusargs(plusarg, path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read the curve of OTA%0d: %s", ota, path);
        size = 0;
        count = $fscanf(file, "%f %f\n", output_v, input_v);
        while (count == 2) begin
            if (size == CURVE_POINTS)
                $fatal(1, "%s holds more than %0d points", path, CURVE_POINTS);
            if (size > 0 && output_v <= curve_out[ota][size - 1])
                $fatal(1, "%s: output %g V does not ascend", path, output_v);
            curve_out[ota][size] = output_v;
            curve_in[ota][size] = input_v;
            size = size + 1;
            count = $fscanf(file, "%f %f\n", output_v, input_v);
        end
        if (!$feof(file))
            $fatal(1, "%s: line %0d is not an output and an input", path, size + 1);
        $fclose(file);
        if (size < 2)
            $fatal(1, "%s holds %0d points, not 2 or more", path, size);
        curve_size[ota] = size;
        $display("model: OTA%0d curve of %0d points from %s", ota, size, path);
    endtask

    // Input of an OTA at the given output, linear between the points of its
    // curve and along the end segments beyond them
    function automatic real curve_input(input integer ota, input real output_v);
        integer k;
        k = 0;
        while (k < curve_size[ota] - 2 && output_v > curve_out[ota][k + 1])
            k = k + 1;
        return curve_in[ota][k] + (output_v - curve_out[ota][k])
            * (curve_in[ota][k + 1] - curve_in[ota][k]) / (curve_out[ota][k + 1] - curve_out[ota][k]);
    endfunction

    // Normal sample of unit variance (Box-Muller on the seeded generator)
    function automatic real gaussian();
        real u1, u2;
        u1 = ($urandom(seed) % 1000000 + 1) / 1000001.0;
        u2 = ($urandom(seed) % 1000000) / 1000000.0;
        seed = seed + 1;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // Charge transfer of one phase: exponential settling with time constant
    // tau, slewing first when the step exceeds slew * tau
    function automatic real settle(input real step, input real tau, input real slew);
        real size, slewing;
        size = (step < 0.0) ? -step : step;
        if (tau <= 0.0)
            return step;
        if (size <= slew * tau)
            return step * (1.0 - $exp(-phase / tau));
        slewing = size / slew - tau;
        if (slewing >= phase)
            return (step < 0.0) ? -slew * phase : slew * phase;
        return step - ((step < 0.0) ? -1.0 : 1.0) * slew * tau * $exp(-(phase - slewing) / tau);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit)
            return limit;
        if (value < -limit)
            return -limit;
        return value;
    endfunction

    // One clock: the latch decides on v2, then both integrators take their charge
    always @(posedge clk) begin
        real threshold, decision, step1, step2, error1, error2, sampled;

        threshold = latch_vos + (bs ? -0.5 * latch_hyst : 0.5 * latch_hyst);
        decision = v2 + noise_latch * gaussian();
        bs <= (decision > threshold);
        dac = (decision > threshold) ? vref : -vref;

        // Each OTA's input at its held output leaks charge through the
        // capacitors on its summing node
        error1 = (curve_size[1] > 0) ? curve_input(1, v1) : v1 / gain1;
        error2 = (curve_size[2] > 0) ? curve_input(2, v2) : v2 / gain2;

        sampled = vin + noise1 * gaussian();
        step1 = (cs1 / ci1) * (sampled - dac + vos1 * (cs1 + cg) / cs1) - (cg / ci1) * v2
            - (cs1 + cg) / ci1 * error1;
        step2 = (cs2 / ci2) * (v1 + vos2 * (cs2 + cd2) / cs2) - (cd2 / ci2) * dac
            - (cs2 + cd2) / ci2 * error2;
        v2 = clip(v2 + settle(step2, tau2, slew2), swing2);
        v1 = clip(v1 + settle(step1, tau1, slew1), swing1);
    end

endmodule
