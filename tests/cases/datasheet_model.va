`include "disciplines.vams"

module ota_tanh(vdd, vss, inp, inn, out, ib);
    inout vdd, vss, inp, inn, out, ib;
    electrical vdd, vss, inp, inn, out, ib;
    parameter real gm = 4n;
    parameter real vl = 0.1;

    analog begin
        I(out, vss) <+ -gm * vl * tanh(V(inp, inn) / vl);
    end
endmodule
