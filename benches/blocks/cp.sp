cp_prop and cp_int currents against code and output voltage
.include kit.spice
.include cells.spice
.options method=trap

vsup vdd 0 {vdd}
vbsup vddb 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* bias blocks as in the loop, unused outputs loaded by nmos diodes
xbias0 bvco0 bbuf0 ibpu ibpd ibpb vddb 0 bias
xdvco0 bvco0 bvco0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdbuf0 bbuf0 bbuf0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xbias1 bvco1 bbuf1 ibiu ibid ibib vddb 0 bias
xdvco1 bvco1 bvco1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdbuf1 bbuf1 bbuf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xbias2 bvco2 bbuf2 ibpr ibir bspare vddb 0 bias
xdvco2 bvco2 bvco2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdbuf2 bbuf2 bbuf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdbspare bspare bspare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* one copy with up held, one with dn held, one with both held as during the reset overlap
xpu vdd 0 0 vdd c0 c1 c2 c3 c4 c5 opu vref ibpu vdd 0 cp_prop
xpd 0 vdd vdd 0 c0 c1 c2 c3 c4 c5 opd vref ibpd vdd 0 cp_prop
xpb vdd 0 vdd 0 c0 c1 c2 c3 c4 c5 opb vref ibpb vdd 0 cp_prop
xiu vdd 0 0 vdd c0 c1 c2 c3 c4 c5 oiu ibiu vdd 0 cp_int
xid 0 vdd vdd 0 c0 c1 c2 c3 c4 c5 oid ibid vdd 0 cp_int
xib vdd 0 vdd 0 c0 c1 c2 c3 c4 c5 oib ibib vdd 0 cp_int
vref vref 0 {0.264*vdd}

* copies at rest, each on its own supply for power
vsupp vddp 0 {vdd}
vsupi vddi 0 {vdd}
xpr 0 vddp 0 vddp c0 c1 c2 c3 c4 c5 out vref ibpr vddp 0 cp_prop
xir 0 vddi 0 vddi c0 c1 c2 c3 c4 c5 out ibir vddi 0 cp_int

* output voltage, one source; the others read the current of each copy
vout out 0 0.475
vpu opu out 0
vpd out opd 0
vpb opb out 0
viu oiu out 0
vid out oid 0
vib oib out 0

.control
set num_threads=1
op
let vs = v(vdd)
let lo = 0.3 * vs / 1.8
let hi = 0.65 * vs / 1.8
let md = 0.264 * vs
set vs = "$&vs"
set lo_i = "$&lo"
set hi_i = "$&hi"
set mid = "$&md"
set lo_p = 0.2
set hi_p = 0.8
let hiw = hi + 1e-4
set hi_w = "$&hiw"
set hi_pw = 0.8001
echo "cp_vdd = $vs"

* rest power at code 33, both pumps with up and dn low
alter vc0 dc = $vs
alter vc5 dc = $vs
op
let pwrp = -i(vsupp) * $vs * 1e6
let pwri = -i(vsupi) * $vs * 1e6
echo "cpp_power_uw = $&pwrp"
echo "cpi_power_uw = $&pwri"
let vbp = v(ibpr)
let vbi = v(ibir)
echo "cpp_ibias_v = $&vbp"
echo "cpi_ibias_v = $&vbi"

foreach code 1 33 63
  let b = $code
  let k = 0
  while k < 6
    let bit = floor(b / 2)
    let bitv = (b - 2 * bit) * $vs
    let b = bit
    if k = 0
      alter vc0 dc = $&bitv
    end
    if k = 1
      alter vc1 dc = $&bitv
    end
    if k = 2
      alter vc2 dc = $&bitv
    end
    if k = 3
      alter vc3 dc = $&bitv
    end
    if k = 4
      alter vc4 dc = $&bitv
    end
    if k = 5
      alter vc5 dc = $&bitv
    end
    let k = k + 1
  end
  dc vout 0.15 0.85 0.025
  let pup = i(vpu) * 1e6
  let pdn = i(vpd) * 1e6
  let pnet = i(vpb) * 1e6
  let iup = i(viu) * 1e6
  let idn = i(vid) * 1e6
  let inet = i(vib) * 1e6
  let vo = v(out)
  meas dc cpp_up_c{$code}_ua find pup at=$mid
  meas dc cpp_dn_c{$code}_ua find pdn at=$mid
  meas dc cpp_up_c{$code}_lo_ua find pup at=$lo_p
  meas dc cpp_up_c{$code}_hi_ua find pup at=$hi_p
  meas dc cpp_dn_c{$code}_lo_ua find pdn at=$lo_p
  meas dc cpp_dn_c{$code}_hi_ua find pdn at=$hi_p
  meas dc cpi_up_c{$code}_ua find iup at=$mid
  meas dc cpi_dn_c{$code}_ua find idn at=$mid
  meas dc cpi_up_c{$code}_lo_ua find iup at=$lo_i
  meas dc cpi_up_c{$code}_hi_ua find iup at=$hi_i
  meas dc cpi_dn_c{$code}_lo_ua find idn at=$lo_i
  meas dc cpi_dn_c{$code}_hi_ua find idn at=$hi_i
  let pmis = 200 * (pup - pdn) / (pup + pdn)
  let pmisb = 200 * pnet / (pup + pdn)
  let imis = 200 * (iup - idn) / (iup + idn)
  let imisb = 200 * inet / (iup + idn)
  meas dc cpp_mis_c{$code}_max_pct max pmis from=$lo_p to=$hi_pw
  meas dc cpp_mis_c{$code}_min_pct min pmis from=$lo_p to=$hi_pw
  meas dc cpp_mis_both_c{$code}_max_pct max pmisb from=$lo_p to=$hi_pw
  meas dc cpp_mis_both_c{$code}_min_pct min pmisb from=$lo_p to=$hi_pw
  meas dc cpi_mis_c{$code}_max_pct max imis from=$lo_i to=$hi_w
  meas dc cpi_mis_c{$code}_min_pct min imis from=$lo_i to=$hi_w
  meas dc cpi_mis_both_c{$code}_max_pct max imisb from=$lo_i to=$hi_w
  meas dc cpi_mis_both_c{$code}_min_pct min imisb from=$lo_i to=$hi_w
  meas dc cpp_mis_c{$code}_mid_pct find pmis at=$mid
  meas dc cpi_mis_both_c{$code}_mid_pct find imisb at=$mid
end
.endc
.end
