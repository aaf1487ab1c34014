// ============================================================================
// output_buffer.va      Source-follower buffer, gain, pole and output R
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module buffer_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical out;

    (* type="instance" *) parameter real gain = 0.85  from (-inf:inf) exclude 0;
    (* type="instance" *) parameter real fp   = 5e9   from (0:inf);
    (* type="instance" *) parameter real rout = 130   from (0:inf);
    (* type="instance" *) parameter real vcm  = 0;

    analog begin
        // Internal pole
        I(out) <+ V(out) - gain * V(inp, inn);
        I(out) <+ ddt(V(out)) / (`M_TWO_PI * fp);

        // Followers into the load
        I(outp) <+ (V(outp) - vcm - V(out) / 2) / rout;
        I(outn) <+ (V(outn) - vcm + V(out) / 2) / rout;
    end
endmodule
