// ------------------------------------------------------------------
//  woodgrain.va   model of the datasheet case
// ------------------------------------------------------------------
`include "disciplines.vams"

module woodgrain(INP, INN, OUTP, OUTN);
    inout INP, INN, OUTP, OUTN;
    electrical INP, INN, OUTP, OUTN;
    parameter real gm0 = 100e-6;   // small-signal gm (S)

    analog begin
        if (gm0 > 0) begin
            I(OUTP) <+ -gm0 * V(INP, INN) / 2;   // out of the pin
        end
        I(OUTN) <+ gm0 * V(INP, INN) / 2;
    end
endmodule
