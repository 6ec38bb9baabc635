loop_filter ladder taps, vref output resistance, force switch and passives
.include kit.spice
.include cells.spice
.options method=trap

vsup vdd 0 {vdd}
vbsup vddb 0 {vdd}
vlog vdd_lf 0 {vdd}

* bias blocks as in the loop, unused outputs loaded by nmos diodes
xbias0 bvco0 bbuf0 iba ibb ibc vddb 0 bias
xdvco0 bvco0 bvco0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdbuf0 bbuf0 bbuf0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* a: vint held, current into vprop and vref, on its own supply for power
vforce_a fa 0 0
vsel0_a s0a 0 0
vsel1_a s1a 0 0
vint_a vinta 0 {0.264*vdd}
iprop_a 0 vpropa dc 0
iref_a 0 vrefa dc 0 ac 1
xa vinta vpropa vrefa fa s0a s1a 0 iba vdd_lf 0 loop_filter

* b: force closed on the selected tap, vint driven by a small current
vforce_b fb 0 {vdd}
vsel0_b s0b 0 0
vsel1_b s1b 0 0
vsel2_b s2b 0 0
iint_b 0 vintb dc 0 ac 1
xb vintb vpropb vrefb fb s0b s1b s2b ibb vdd 0 loop_filter

* c: force and select through kit buffers, vint settles from vhi to vlo and back to vhi
vfs fcs 0 pwl(0 0 20n 0 20.1n {vdd})
vs0s s0cs 0 pwl(0 0 20n 0 20.1n {vdd} 2u {vdd} 2.0001u 0)
vs1s s1cs 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 2u 0 2.0001u {vdd})
xbf fcs 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
xb0 s0cs 0 0 vdd vdd s0c sky130_fd_sc_hd__buf_2
xb1 s1cs 0 0 vdd vdd s1c sky130_fd_sc_hd__buf_2
xc vintc vpropc vrefc fc s0c s1c 0 ibc vdd 0 loop_filter
.ic v(vintc)={0.361*vdd}

.control
set num_threads=1
save all @r.xa.xrl72.x0.rbody[i]
op
let vs = v(vdd)
let lo = v(xa.vlo)
let md = v(xa.vmid)
let hi = v(xa.vhi)
let rlo = lo / vs
let rmd = md / vs
let rhi = hi / vs
let off = (v(vrefa) - md) * 1e3
let ilad = abs(@r.xa.xrl72.x0.rbody[i]) * 1e6
let pwr = -i(vlog) * vs * 1e6
let vbias = v(iba)
echo "lf_vlo_v = $&lo"
echo "lf_vmid_v = $&md"
echo "lf_vhi_v = $&hi"
echo "lf_vlo_ratio = $&rlo"
echo "lf_vmid_ratio = $&rmd"
echo "lf_vhi_ratio = $&rhi"
echo "lf_vref_offset_mv = $&off"
echo "lf_ladder_ua = $&ilad"
echo "lf_power_uw = $&pwr"
echo "lf_ibias_v = $&vbias"
set vs = "$&vs"
set vmid = "$&md"
set vlo = "$&lo"
set vhi = "$&hi"

* vref output resistance, and rp from the drop across it with 10 ua into vprop
ac dec 20 1k 100meg
let z = mag(v(vrefa))
meas ac lf_vref_rout_1k_ohm find z at=1k
meas ac lf_vref_rout_1meg_ohm find z at=1meg
meas ac lf_vref_rout_10meg_ohm find z at=10meg
meas ac lf_vref_rout_max_ohm max z from=1k to=10meg
alter iprop_a dc = 10u
op
let rp = (v(vpropa) - v(vrefa)) / 10u / 1e3
echo "lf_rp_kohm = $&rp"
alter iprop_a dc = 0

* vref under a 50 ua load either way
alter iref_a dc = 50u
op
let dsnk = (v(vrefa) - $vmid) * 1e3
echo "lf_vref_sink50_mv = $&dsnk"
alter iref_a dc = -50u
op
let dsrc = (v(vrefa) - $vmid) * 1e3
echo "lf_vref_source50_mv = $&dsrc"
alter iref_a dc = 0

* ci at 10 mhz and cp at 1 ghz through the closed force switch
ac lin 1 10meg 10meg
let ci = 1 / (2 * pi * 1e7 * mag(v(vintb))) * 1e12
echo "lf_ci_pf = $&ci"
alter vforce_b dc = 0
alter iint_b ac = 0
alter iprop_a ac = 1
alter iref_a ac = 0
ac lin 1 1g 1g
let cp = 1 / (2 * pi * 1e9 * mag(v(vpropa))) * 1e12
echo "lf_cp_pf = $&cp"

* closed force switch, tap reached and source resistance with the tap, each select code
alter vforce_b dc = $vs
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level = $b0 * $vs
      alter vsel0_b dc = $&level
      let level = $b1 * $vs
      alter vsel1_b dc = $&level
      let level = $b2 * $vs
      alter vsel2_b dc = $&level
      alter iint_b dc = 0
      op
      let v0 = v(vintb)
      echo "lf_force_sel{$b2}{$b1}{$b0}_v = $&v0"
      set v0 = "$&v0"
      alter iint_b dc = 1u
      op
      let rs = (v(vintb) - $v0) / 1u / 1e3
      echo "lf_force_sel{$b2}{$b1}{$b0}_rsource_kohm = $&rs"
    end
  end
end
alter iint_b dc = 0

* open force switch leakage onto vint, worst tap against the window ends
alter vsel0_a dc = $vs
dc vint_a 0.25 0.7 0.05
let leak = abs(i(vint_a)) * 1e12
meas dc lf_force_leak_sel001_pa max leak
alter vsel0_a dc = 0
alter vsel1_a dc = $vs
dc vint_a 0.25 0.7 0.05
let leak = abs(i(vint_a)) * 1e12
meas dc lf_force_leak_sel010_pa max leak

* force settling to 1 mv of the unloaded tap, vhi to vlo then vlo to vhi
tran 2n 4u
let elo = abs(v(vintc) - $vlo)
let ehi = abs(v(vintc) - $vhi)
meas tran tlo when elo=1m fall=last from=20n to=2u
meas tran thi when ehi=1m fall=last from=2u to=4u
let lf_force_settle_lo_ns = (tlo - 20n) * 1e9
let lf_force_settle_hi_ns = (thi - 2u) * 1e9
echo "lf_force_settle_lo_ns = $&lf_force_settle_lo_ns"
echo "lf_force_settle_hi_ns = $&lf_force_settle_hi_ns"
.endc
.end
