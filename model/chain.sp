model chain: Verilog-A receiver with the fitted parameters
* ============================================================================
* chain.sp              Model receiver, transimpedance and PRBS15 record
* ============================================================================
* tools/model_bench.py puts the OSDI loads, the fitted parameters and the
* record's length and step in after the title line.

Vdd     vdd    0      {vdd}

* Photodiode, 7 uA average, 300 fF behind 50 Ohm
Ipd     vdd    pd     dc 7u ac 1
Cpd     vdd    pd     300f
Rpd     pd     in     50

* Data, 5 uA either way, zero at the operating point so that the .ac sees
* the average. The table holds the PWL points of tools/prbs.py. As a PWL
* source the same points made this run six times slower.
Adata   %id([vdd pd]) data
.model data filesource (file="prbs15.txt" amploffset=[0] amplscale=[1]
+       timeoffset=0 timescale=1 timerelative=false amplstep=false)

* Replica photodiode and the DAC at code 28
Idac    vdd    ind    7u
Rrep    ind    pdr    50
Crep    pdr    vdd    300f

* Model chain
Ntia    in ind tiap tian tia_va zt={tia_zt} fp={tia_fp} rin={tia_rin}
+       rin_hf={tia_rin_hf} fboost={tia_fboost} cin={tia_cin} vcm={tia_cm_v}
Nstage1 tiap tian midp midn stage_va gain={stage1_gain} fn={stage1_fn}
+       q={stage1_q} limit={stage_limit} vcm={la_cm_v}
Nstage2 midp midn lap lan stage_va gain={stage2_gain} fn={stage2_fn}
+       q={stage2_q} limit={stage_limit} vcm={la_cm_v}
Nbuf    lap lan outp outn buffer_va gain={buf_gain} fp={buf_fp} rout={buf_rout}
+       vcm={buf_cm_v}

.model tia_va    tia_model
.model stage_va  ch_stage_model
.model buffer_va buffer_model

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 40 1e6 20e9
let chain = v(outp) - v(outn)
wrdata model_ac.txt chain

save outp outn
tran 10p $&data_stop 0 $&data_step
wrdata model_eye.txt v(outp) v(outn)
.endc
.end
