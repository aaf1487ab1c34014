// ============================================================================
// ch_stage.va           Cherry-Hooper stage, gain, pole pair and limit
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module ch_stage_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical loop, out;

    (* type="instance" *) parameter real gain  = 5     from (-inf:inf) exclude 0;
    (* type="instance" *) parameter real fn    = 4e9   from (0:inf);
    (* type="instance" *) parameter real q     = 0.5   from (0:inf);
    (* type="instance" *) parameter real limit = 0.5   from (0:inf);
    (* type="instance" *) parameter real vcm   = 0;

    real drive, tau, kf;

    analog begin
        // Limit at the tail current, ahead of the poles
        drive = limit * tanh(gain * V(inp, inn) / limit);

        // Pole pair, two equal RC nodes in a loop
        tau = 2 * q / (`M_TWO_PI * fn);
        kf  = 4 * q * q - 1;
        I(loop) <+ V(loop) + kf * V(out) - 4 * q * q * drive;
        I(loop) <+ ddt(tau * V(loop));
        I(out)  <+ V(out) - V(loop);
        I(out)  <+ ddt(tau * V(out));

        V(outp) <+ vcm + V(out) / 2;
        V(outn) <+ vcm - V(out) / 2;
    end
endmodule
