ac bench
* ============================================================================
* ac.sp                 Small-signal transimpedance of the whole receiver
* ============================================================================

.include cells/limiting_amp.spice
.include cells/receiver.spice

* Supplies and bias
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  20u

* Photodiode, 7 uA average, 300 fF behind 50 Ohm
Ipd     vpd    pd     dc 7u ac 1
Cpd     vpd    pd     300f
Rpd     pd     in     50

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

Xdut vdd 0 in ibias clk en done 0 code0 code1 code2 code3 code4 code5 comp outp outn vpd receiver

* SR latch away from its metastable operating point
.nodeset v(xdut.xcomp.q)=0 v(xdut.xcomp.q_b)={vdd}

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

* V_DSAT probe of the LA tails
* Every tail is made of 1 um by 0.5 um fingers on NB, so one finger biased
* at NB and at a tail's drain voltage gives their V_DSAT. The copies only
* probe, and load nothing in the receiver.
Bnb     nbcopy 0      v = v(xdut.nb)
Btail   tailcopy 0    v = v(xdut.xla.xstage1_tail1)
Xdsat   tailcopy nbcopy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

op
let headroom = (v(vdd) - v(ibias)) * 1000
echo "ibias_headroom_mv = $&headroom"
let supply = -i(vdd) * 1000
echo "supply_ma = $&supply"

* Tail V_DS above V_DSAT, least of the four LA tails
let vdsat = @m.xdsat.msky130_fd_pr__nfet_01v8[vdsat]
let tails = vector(4)
let tails[0] = v(xdut.xla.xstage1_tail1)
let tails[1] = v(xdut.xla.xstage1_tail2)
let tails[2] = v(xdut.xla.xstage2_tail1)
let tails[3] = v(xdut.xla.xstage2_tail2)
let la_tail_margin_mv = (vecmin(tails) - vdsat) * 1000
let vdsat_mv = vdsat * 1000
echo "tail_vdsat_mv = $&vdsat_mv"
echo "la_tail_margin_mv = $&la_tail_margin_mv"

ac dec 40 1e6 20e9
let zt = vdb(outp, outn)

* Response for the datasheet's plot
set wr_singlescale
wrdata zt.txt zt
meas ac zt_low find zt at=1e6
meas ac zt_peak max zt
let level = zt_low - 3
meas ac bw when zt=level fall=1
meas ac zt_beyond max zt from=$&bw to=20e9
let zt_dbohm = zt_low
let bw_mhz = bw / 1e6

* A response that climbs back above the -3 dB level has no bandwidth
if zt_beyond > level + 0.01
  echo "note: the response returns above the -3 dB level after its first crossing"
  let bw_mhz = 0
end
let peaking_db = zt_peak - zt_low
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
