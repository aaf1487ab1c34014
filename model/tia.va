// ============================================================================
// tia.va                RGC TIA, input admittance and transimpedance
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module tia_model(in, ind, outp, outn);
    inout in, ind, outp, outn;
    electrical in, ind, outp, outn;
    electrical boostp, boostn, out;

    (* type="instance" *) parameter real zt     = 3e3     from (-inf:inf) exclude 0;
    (* type="instance" *) parameter real fp     = 1.5e9   from (0:inf);
    (* type="instance" *) parameter real rin    = 80      from (0:inf);
    (* type="instance" *) parameter real rin_hf = 400     from [rin:inf);
    (* type="instance" *) parameter real fboost = 600e6   from (0:inf);
    (* type="instance" *) parameter real cin    = 100e-15 from [0:inf);
    (* type="instance" *) parameter real vcm    = 0;

    real gboost, im1p, im1n;

    analog begin
        gboost = 1 / rin - 1 / rin_hf;

        // Booster pole
        I(boostp) <+ V(boostp) - V(in);
        I(boostp) <+ ddt(V(boostp)) / (`M_TWO_PI * fboost);
        I(boostn) <+ V(boostn) - V(ind);
        I(boostn) <+ ddt(V(boostn)) / (`M_TWO_PI * fboost);

        // Inputs: M1, its booster and C_in
        // M1 carries what C_in does not take, so only that reaches the load.
        im1p = V(in) / rin_hf + gboost * V(boostp);
        im1n = V(ind) / rin_hf + gboost * V(boostn);
        I(in)  <+ im1p + ddt(cin * V(in));
        I(ind) <+ im1n + ddt(cin * V(ind));

        // Load and output pole
        I(out) <+ V(out) - zt * (im1p - im1n);
        I(out) <+ ddt(V(out)) / (`M_TWO_PI * fp);

        V(outp) <+ vcm + V(out) / 2;
        V(outn) <+ vcm - V(out) / 2;
    end
endmodule
