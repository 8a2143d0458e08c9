// =============================================================================
// gigota.sv           real-number model of the gigota transconductor
// =============================================================================
// The parameters are fitted at one corner by tcl/model.tcl, which writes them
// to gigota_params.svh in its run folder.

`timescale 1ps / 1fs

module gigota (
    input  real        vin,     // V(INP) - V(INN)
    input  real        ibe,     // I_BE into the IBE pin, A
    input  logic [4:0] trim,    // TRIM4 .. TRIM0
    output real        iout     // I(OUTP) - I(OUTN), out of the pins into VCM
);

    `include "gigota_params.svh"

    localparam real PI   = 3.141592653589793;
    localparam int  TICK = 5;              // ps between updates
    localparam real STEP = TICK * 1e-12;

    real i1, i3, ib2;
    real gm1, gm2, gm3, gl, gain, gmt;
    real vov1, vov2, vov3, share;
    real u, vl, ul, x_in, x_l, f_l;

    // a pair's gm against its own tail current
    function automatic real power_law(input real factor, exponent, bend, current);
        real x;
        x = $ln(current / INORM);
        return factor * $exp((exponent + bend * x) * x);
    endfunction

    // -------------------------------------------------------------------------
    // Operating point
    // -------------------------------------------------------------------------
    always @* begin
        i1  = M1 * ibe + I10;
        i3  = M3 * ibe + I30;
        ib2 = IBASE + W4 * trim[4] + W3 * trim[3] + W2 * trim[2]
                    + W1 * trim[1] + W0 * trim[0];

        gm1 = power_law(K1, A1, B1, i1);
        gm2 = power_law(K2, A2, B2, ib2);
        gm3 = power_law(K3, A3, B3, i3);
        gl  = GL0 + GL1 * i1 + GL2 * ib2;

        gain = gm1 / (gm2 + gl);
        gmt  = gm3 * gain;

        vov1  = i1 / gm1;
        vov2  = ib2 / gm2;
        vov3  = i3 / gm3;
        share = gm2 / (gm2 + gl);
        f_l   = (gm2 + gl) / (2.0 * PI * CL);
    end

    // -------------------------------------------------------------------------
    // Compression, then the input and L poles
    // -------------------------------------------------------------------------
    // OTA1 compresses, OTA2's diode pair expands and OTA3 compresses again,
    // each by the square of its own signal over its own overdrive.
    initial begin
        x_in = 0.0;
        x_l  = 0.0;
        iout = 0.0;
    end

    always #(TICK) begin
        u  = vin * (1.0 - KAPPA * (vin / vov1) ** 2);
        vl = u * gain;
        ul = u * (1.0 + KAPPA * (share * (vl / vov2) ** 2 - (vl / vov3) ** 2));

        x_in = ul  + (x_in - ul)  * $exp(-2.0 * PI * FIN * STEP);
        x_l  = x_in + (x_l - x_in) * $exp(-2.0 * PI * f_l * STEP);
        iout = gmt * x_l;
    end

endmodule
