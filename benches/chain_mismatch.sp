chain_mismatch: replica-servo bias and the 1 GV/A pixel gain
* ---------------------------------------------------------------------------
* chain_mismatch.sp: replica-servo bias and the 1 GV/A gain
* ---------------------------------------------------------------------------

* The chain carries 1 nA and its cells about 16 mV, so abstol sits far
* below its default.
.options reltol=1e-5 abstol=1e-15 vntol=1e-9
* More Newton iterations before ngspice falls back to gmin stepping (see VBCP).
.options itl1=300 itl2=300

.param vclamp = 1.65
.param drop   = 0.125
.param target = 125e6
.param step   = 1e-9
* The control section reads them under other names, because a vector of a
* node's name (vclamp) would shadow them.
.csparam clamp_level = {vclamp}
.csparam chain_drop  = {drop}
.csparam chain_value = {target}
.csparam step_size   = {step}

* ===========================================================================
* Supplies
* ===========================================================================
VDD    vdd    0       {vdd}
VCL    vclamp 0       {vclamp}
* The pixel has a VBC source of its own, which follows the servo's result
* only. In the kit's HSPICE mode ngspice falls back to gmin stepping at a few
* points of every sweep through the pixel, and the divider's body expression
* can overflow there, so the pixel is swept as little as possible.
VBC    vbc    0       0.8
VBCP   vbcp   0       0.8

* ===========================================================================
* Replica: four chains from VCLAMP + dV to VCLAMP
* ===========================================================================
VREP   rtop   vclamp  {drop}
XREP1  rtop   vclamp  vbc vdd 0 pseudo_resistor_chain
XREP2  rtop   vclamp  vbc vdd 0 pseudo_resistor_chain
XREP3  rtop   vclamp  vbc vdd 0 pseudo_resistor_chain
XREP4  rtop   vclamp  vbc vdd 0 pseudo_resistor_chain

* ===========================================================================
* Pixel feedback at 1 GV/A
* ===========================================================================
* The op-amp is ideal: VIN holds IN at VCLAMP and reads the current that the
* feedback returns to IN, and FB is searched until that current equals the
* step. A 1e6 VCVS from IN to FB in its place stopped ngspice's operating
* point, and a gain ramp settled on a point that lost 0.2 nA at IN.
VGSEL1 gsel1  0       {vdd}
VGSEL0 gsel0  0       0
XDUT   fb in vclamp vbcp vdd 0 gsel1 gsel0 feedback_chain
VFB    fb     0       {vclamp}
VIN    in     vclamp  0

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Servo search
* ---------------------------------------------------------------------------
* The replica current is exponential in VBC, so the crossing is found on its
* logarithm, on a coarse sweep and then on a fine one round it. rep_slope is
* d ln I / d VBC of the replica at the crossing.
let reference = 4 * chain_drop / chain_value
dc vbc 0.5 1.2 0.01
let level = ln(-i(vrep) / reference)
meas dc vbc_coarse when level=0 cross=1
let lower = vbc_coarse - 0.01
let upper = vbc_coarse + 0.01
dc vbc $&lower $&upper 0.0005
let level = ln(-i(vrep) / reference)
let slope = deriv(level)
meas dc vbc when level=0 cross=1
meas dc rep_slope find slope when level=0 cross=1
alter vbc dc = $&vbc
alter vbcp dc = $&vbc

* ---------------------------------------------------------------------------
* Pixel output for no step and for 1 nA out of and into IN
* ---------------------------------------------------------------------------
* Current drawn out of IN must be returned through the chain, so VIN then
* carries +step. Current pushed into IN is taken away, and VIN carries -step.
* FB is searched up to 1.55 V either side of VCLAMP, inside the op-amp's
* rails, in 0.1 V steps. The current is close to linear in FB, so the steps
* interpolate it to 1e-5, and step_err_pct checks the result. r_ratio is the
* pixel chain's incremental over chord resistance at 1 nA.
*
* In the kit's HSPICE mode a sweep can jump onto a false solution, with one
* xhigh body at about -120 V on the negative-resistance branch of its voltage
* coefficient, and TAP then leaves the divider's ratio by volts. The jump
* happens at a given FB, so a half that strays more than 20 mV is swept again
* on a grid 50 mV further out, and bad_points counts the halves that still
* stray. A run with bad_points above 0 is void.
set bad = 0
let span = 8 * chain_drop + 0.55
let near_low = clamp_level - 0.05
let near_high = clamp_level + 0.05
let far_low = clamp_level - span
let far_high = clamp_level + span
set near_low = "$&near_low"
set near_high = "$&near_high"
set far_low = "$&far_low"
set far_high = "$&far_high"

* half above VCLAMP: no step, 1 nA and 1.05 nA out of IN
set straying = 1
foreach shift 0 0.05
  if $straying = 1
    let from = $near_low - $shift
    let to = $far_high + $shift
    dc vfb $&from $&to 0.1
    let stray = vecmax(abs(v(xdut.tap) - clamp_level - (v(fb) - clamp_level) / 8))
    if stray < 0.02
      set straying = 0
    end
  end
end
let count = $bad + $straying
set bad = "$&count"
let returned = i(vin)
let more = 1.05 * step_size
meas dc fb_zero when returned=0 cross=1
meas dc fb_out when returned=step_size cross=1
meas dc fb_more when returned=more cross=1
set fb_zero = "$&fb_zero"
set fb_out = "$&fb_out"
set fb_more = "$&fb_more"

* half below VCLAMP: 1 nA into IN
set straying = 1
foreach shift 0 0.05
  if $straying = 1
    let from = $near_high + $shift
    let to = $far_low - $shift
    dc vfb $&from $&to -0.1
    let stray = vecmax(abs(v(xdut.tap) - clamp_level - (v(fb) - clamp_level) / 8))
    if stray < 0.02
      set straying = 0
    end
  end
end
let count = $bad + $straying
set bad = "$&count"
let taken = -i(vin)
meas dc fb_in when taken=step_size cross=1
set fb_in = "$&fb_in"

* ---------------------------------------------------------------------------
* Operating point 1 nA out of IN
* ---------------------------------------------------------------------------
alter vfb dc = $fb_out
op
let current = i(vin)
let stray = abs(v(xdut.tap) - clamp_level - (v(fb) - clamp_level) / 8)
if stray > 0.02
  let count = $bad + 1
  set bad = "$&count"
end
let bad_points = $bad
let gain_out = ($fb_out - $fb_zero) / step_size
let gain_in = ($fb_zero - $fb_in) / step_size
let gain_out_err_pct = 100 * (gain_out / (8 * chain_value) - 1)
let gain_in_err_pct = 100 * (gain_in / (8 * chain_value) - 1)
let rep_err_pct = 100 * (-i(vrep) / reference - 1)
let step_err_pct = 100 * (current / step_size - 1)
let r_ratio = ($fb_more - $fb_out) / ($fb_out - $fb_zero) / 0.05
let div_ratio = (v(xdut.dtop) - clamp_level) / (v(xdut.tap) - clamp_level)
let r_chain = (v(xdut.cha) - v(in)) / current
let r_cell1 = (v(xdut.cha) - v(xdut.xch.n1)) / current
let r_cell2 = (v(xdut.xch.n1) - v(xdut.xch.n2)) / current
let r_cell3 = (v(xdut.xch.n2) - v(xdut.xch.n3)) / current
let r_cell4 = (v(xdut.xch.n3) - v(xdut.xch.n4)) / current
let r_cell5 = (v(xdut.xch.n4) - v(xdut.xch.n5)) / current
let r_cell6 = (v(xdut.xch.n5) - v(xdut.xch.n6)) / current
let r_cell7 = (v(xdut.xch.n6) - v(xdut.xch.n7)) / current
let r_cell8 = (v(xdut.xch.n7) - v(in)) / current

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
print bad_points
print gain_out_err_pct
print gain_in_err_pct
print rep_err_pct
print step_err_pct
print div_ratio
print r_ratio
print r_chain
print r_cell1
print r_cell2
print r_cell3
print r_cell4
print r_cell5
print r_cell6
print r_cell7
print r_cell8
.endc
.end
