// Abetrim trim path real-number model
`timescale 1ns/1ps

module abetrim_trim_path (
    input  logic       strobe,
    input  logic [6:0] code,
    input  logic       sec8,
    input  real        offset,
    output real        residual,
    output real        vout,
    output logic       decision
);

    // Ladder sections w1 to w8 in % of the ladder current
    real weights [0:7] = '{43.4, 24.5, 13.9, 7.84, 4.43, 2.50, 1.41, 0.80};

    // Correction of the whole ladder current at OTA1's input (V), near trim_range at tt
    real reach = 24.0e-3;

    // OTA1 open loop: DC gain and differential swing, near the model bench at ss_hot
    real gain1 = 87.0;
    real swing1 = 1.58;

    // Latch threshold and hysteresis at its input (V)
    real latch_vos = 0.0;
    real latch_hyst = 0.0;

    initial begin
        void'($value$plusargs("reach=%f", reach));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("swing1=%f", swing1));
        void'($value$plusargs("latch_vos=%f", latch_vos));
        void'($value$plusargs("latch_hyst=%f", latch_hyst));
        decision = 1'b0;
    end

    // Each section steers its current into one folding node or the other
    function automatic real ladder(input logic [6:0] bits, input logic section8);
        real sum;
        sum = section8 ? weights[7] : -weights[7];
        for (int k = 0; k < 7; k++)
            sum += bits[6 - k] ? weights[k] : -weights[k];
        return sum / 100.0;
    endfunction

    // OTA1's input-referred residual and its clipped output
    always @* begin
        residual = offset + reach * ladder(code, sec8);
        vout = gain1 * residual;
        if (vout > swing1)
            vout = swing1;
        if (vout < -swing1)
            vout = -swing1;
    end

    // The latch decides on the strobe edge and holds until the next
    always @(posedge strobe)
        decision <= vout > latch_vos + (decision ? -0.5 : 0.5) * latch_hyst;

endmodule
