model limit: DC transfer of the extracted LA with its loads
* ============================================================================
* limit.sp              Limiting level of the LA, DC sweep
* ============================================================================
* tools/model_bench.py puts the kit, the cells and tia_cm_v of the block run
* in after the title line. The sweep runs apart from the block responses,
* because beside the whole receiver every point fell back to gmin stepping,
* at over a second a point.

Vdd     vdd    0      {vdd}
Vclk    clk    0      0
Ven     en     0      0

Ibias   vdd    ibias  20u
Xbias   vdd 0 ibias 0 nb pb vq bias

* Source at the TIA output common mode of the block run
Vcm     cm     0      {tia_cm_v}
Vsig    sig    0      0
Einp    inp    cm     sig 0 0.5
Einn    inn    cm     sig 0 -0.5

* LA with the buffer and comparator, as in the receiver
Xla     vdd 0 nb inp inn lap lan limiting_amp
Xcomp   vdd 0 clk en lap lan comp comparator

* SR latch away from its metastable operating point
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}
Xbuf    vdd 0 nb lap lan outp outn 0 output_buffer
Cwnb    nb     0      40f
Cwlp    lap    0      8f
Cwln    lan    0      8f
Cloadp  outp   0      100f
Cloadn  outn   0      100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 300 mV differential each way
dc vsig -0.15 0.15 0.002
let la_in = v(inp) - v(inn)
let la_out = v(lap) - v(lan)
wrdata la_dc.txt la_in la_out
.endc
.end
