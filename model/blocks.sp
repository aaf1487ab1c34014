model blocks: TIA, extracted LA and buffer beside the transistor receiver
* ============================================================================
* blocks.sp             Block responses for the model fit, and the chain
* ============================================================================
* tools/model_bench.py puts the kit, the cells and receiver.spice in after
* the title line.

Vdd     vdd    0      {vdd}

* Code 28, comparator stopped, half-LSB off
Vcode0  code0  0      0
Vcode1  code1  0      0
Vcode2  code2  0      {vdd}
Vcode3  code3  0      {vdd}
Vcode4  code4  0      {vdd}
Vcode5  code5  0      0
Vdone   done   0      0
Ven     en     0      0
Vclk    clk    0      0

* ----------------------------------------------------------------------------
* Transistor receiver, as in the ac bench
* ----------------------------------------------------------------------------
Ibias   vdd    ibias  20u
Ipd     vpd    pd     dc 7u ac 1
Cpd     vpd    pd     300f
Rpd     pd     in     50
Xrx     vdd 0 in ibias clk en done 0 code0 code1 code2 code3 code4 code5 comp outp outn vpd receiver

* SR latch away from its metastable operating point
.nodeset v(xrx.xcomp.q)=0 v(xrx.xcomp.q_b)={vdd}
Cloadp  outp   0      100f
Cloadn  outn   0      100f

* ----------------------------------------------------------------------------
* TIA with the photodiode, the DAC and the LA input
* ----------------------------------------------------------------------------
* Every block has its own bias block, so no signal crosses between blocks
* on NB while all sources run in one .ac.
Ibias_t vdd    ibias_t 20u
Xbias_t vdd 0 ibias_t 0 nb_t pb_t vq_t bias
Ipd_t   vpd_t  pd_t   dc 7u ac 1
Cpd_t   vpd_t  pd_t   300f
Rpd_t   pd_t   in_t   50
Xtia_t  vdd 0 nb_t 0 in_t ind_t tiap_t tian_t vpd_t tia
Xdac_t  vdd 0 vq_t pb_t 0 code0 code1 code2 code3 code4 code5 done ind_t trim_dac
Xla_t   vdd 0 nb_t tiap_t tian_t lap_t lan_t limiting_amp

* Wire estimates of receiver.spice
Cwnb_t  nb_t   0      40f
Cwpb_t  pb_t   0      8f
Cwin_t  in_t   0      10f
Cwind_t ind_t  0      6f
Cwtp_t  tiap_t 0      5f
Cwtn_t  tian_t 0      5f
Cwlp_t  lap_t  0      8f
Cwln_t  lan_t  0      8f

* ----------------------------------------------------------------------------
* Limiting amplifier at the TIA output common mode, buffer and comparator
* ----------------------------------------------------------------------------
* The gain is taken from the LA pins, so the source impedance drops out.
Ibias_l vdd    ibias_l 20u
Xbias_l vdd 0 ibias_l 0 nb_l pb_l vq_l bias
Vcm_l   cm_l   0      1.35
Vsig_l  sig_l  0      dc 0 ac 1
Einp_l  inp_l  cm_l   sig_l 0 0.5
Einn_l  inn_l  cm_l   sig_l 0 -0.5
Xla_l   vdd 0 nb_l inp_l inn_l lap_l lan_l limiting_amp
Xcomp_l vdd 0 clk en lap_l lan_l comp_l comparator

* SR latch away from its metastable operating point
.nodeset v(xcomp_l.q)=0 v(xcomp_l.q_b)={vdd}
Xbuf_l  vdd 0 nb_l lap_l lan_l outp_l outn_l 0 output_buffer
Cwnb_l  nb_l   0      40f
Cwlp_l  lap_l  0      8f
Cwln_l  lan_l  0      8f
Cldp_l  outp_l 0      100f
Cldn_l  outn_l 0      100f

* ----------------------------------------------------------------------------
* Buffer at the LA output common mode into 100 fF
* ----------------------------------------------------------------------------
Ibias_b vdd    ibias_b 20u
Xbias_b vdd 0 ibias_b 0 nb_b pb_b vq_b bias
Vcm_b   cm_b   0      1.5
Vsig_b  sig_b  0      dc 0 ac 1
Einp_b  inp_b  cm_b   sig_b 0 0.5
Einn_b  inn_b  cm_b   sig_b 0 -0.5
Xbuf_b  vdd 0 nb_b inp_b inn_b outp_b outn_b 0 output_buffer
Cwnb_b  nb_b   0      40f
Cldp_b  outp_b 0      100f
Cldn_b  outn_b 0      100f

* Output resistance: the same buffer with its inputs quiet and a test
* current into OUTP
Ibias_o vdd    ibias_o 20u
Xbias_o vdd 0 ibias_o 0 nb_o pb_o vq_o bias
Xbuf_o  vdd 0 nb_o cm_b cm_b outp_o outn_o 0 output_buffer
Cwnb_o  nb_o   0      40f
Cldp_o  outp_o 0      100f
Cldn_o  outn_o 0      100f
Itest_o 0      outp_o dc 0 ac 1

.control
set num_threads=1

set wr_singlescale
set wr_vecnames

* Common modes of the neighbours
op
let tia_cm_v = (v(tiap_t) + v(tian_t)) / 2
echo "tia_cm_v = $&tia_cm_v"
alter vcm_l dc = $&tia_cm_v
op
let la_cm_v = (v(lap_l) + v(lan_l)) / 2
let buf_cm_v = (v(outp_l) + v(outn_l)) / 2
echo "la_cm_v = $&la_cm_v"
echo "buf_cm_v = $&buf_cm_v"
alter vcm_b dc = $&la_cm_v

* Small signal of the chain and of each block
ac dec 40 1e6 20e9
let chain = v(outp) - v(outn)
let iin = (v(pd_t) - v(in_t)) / 50
let tia_zt = (v(tiap_t) - v(tian_t)) / iin
let tia_zin = v(in_t) / iin
let stage1 = (v(xla_l.midp) - v(xla_l.midn)) / (v(inp_l) - v(inn_l))
let stage2 = (v(lap_l) - v(lan_l)) / (v(xla_l.midp) - v(xla_l.midn))
let buffer = (v(outp_b) - v(outn_b)) / (v(inp_b) - v(inn_b))
let buffer_zout = v(outp_o)
wrdata blocks_ac.txt chain tia_zt tia_zin stage1 stage2 buffer buffer_zout
.endc
.end
