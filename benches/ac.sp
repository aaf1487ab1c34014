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
Ipd     vdd    pd     dc 7u ac 1
Cpd     vdd    pd     300f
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

Xdut vdd 0 in ibias clk en done code0 code1 code2 code3 code4 code5 comp outp outn receiver

* Next-stage load
Cloadp  outp   0      100f
Cloadn  outn   0      100f

.control
set num_threads=1
op
let headroom = (v(vdd) - v(ibias)) * 1000
echo "ibias_headroom_mv = $&headroom"
let supply = -i(vdd) * 1000
echo "supply_ma = $&supply"

ac dec 40 1e6 20e9
let zt = vdb(outp, outn)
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
