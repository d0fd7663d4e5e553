// Abetrim model testbench: a coherent tone or a DC input, bitstream to a file
`timescale 1ns/1ps

module abetrim_model_tb;

    logic clk = 1'b0;
    real vin = 0.0;
    logic bs;

    integer samples = 16384;
    integer skip = 512;
    integer tone = 67;
    real amplitude = 0.5;
    // Starting phase of the tone in rad. It is read from +tone_phase=, because
    // the model itself reads +phase= as its integrating time.
    real tone_phase = 0.0;
    real dc = 0.0;
    string out = "bitstream.txt";

    abetrim_model dut (.clk(clk), .vin(vin), .bs(bs));

    initial begin
        integer file, index;
        real pi;
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("tone=%d", tone));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("tone_phase=%f", tone_phase));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("out=%s", out));
        pi = 3.14159265358979;
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("Error: cannot write %s", out);
            $finish;
        end

        // Set each input on the falling edge, read the decision after the rising edge
        for (index = -skip; index < samples; index = index + 1) begin
            vin = dut.vref * (dc + amplitude * $sin(2.0 * pi * tone * index / samples + tone_phase));
            #25 clk = 1'b1;
            #1;
            if (index >= 0)
                $fdisplay(file, "%0d", bs ? 1 : -1);
            #24 clk = 1'b0;
        end
        $fclose(file);
        $display("model: %0d samples written to %s", samples, out);
        $finish;
    end

endmodule
