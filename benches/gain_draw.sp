gain_draw: 1 GV/A gain of one pixel behind the whole gain bias
* ---------------------------------------------------------------------------
* gain_draw.sp: 1 GV/A gain of one pixel behind the gain bias
* ---------------------------------------------------------------------------
* Run with --samples for the draw of python3 -m cluster_clamp.sizing.gain_draw.

.options reltol=1e-5 abstol=1e-15 vntol=1e-8
.param step = 1e-9
.csparam step_size = {step}

* ===========================================================================
* Supplies, bias and gain select
* ===========================================================================
VDD   vdd     0       {vdd}
VDDB  vddb    0       {vdd}
VCL   vclamp  0       1.65
VG1   gsel1   0       {vdd}
VG0   gsel0   0       0
VROW  row     0       {vdd}
VROWB rowb    0       0
IBIAS vddb    vbn     1u
IREF  vddb    iref    4n
IDV   vddb    idv     1u
XGB   vclamp iref idv vbc vbn gsel1 vddb 0 gain_bias

* ===========================================================================
* Pixel, electrode, load and the step
* ===========================================================================
* ISTEP drives current into IN; a negative value draws it out.
XDUT  in vclamp drv drv out col row rowb vbn vbc gsel1 gsel0 vdd 0 clamp_pixel
RS    in      el      100meg
CEL   el      0       5p
REL   el      0       1500g
CL    col     0       5p
ISTEP 0       in      0

.control
set num_threads=1
let supply = @vdd[dc]
set rail = "$&supply"

* ---- rest, a step out of IN and a step into IN --------------------------
* Each op starts a plot of its own, so what later steps need is kept in
* variables. Each op also begins again from zero by gmin stepping, so a point
* beyond the rails (the xhigh bodies' false solution) or with the electrode
* off IN (ngspice's transient operating point) is tried again with another
* stepping.
set bad = 0
foreach index 0 1 2
  let level = 0
  if $index = 1
    let level = -step_size
  end
  if $index = 2
    let level = step_size
  end
  alter istep dc = $&level
  set straying = 1
  foreach try 1 2 3
    if $straying = 1
      if $try = 2
        option gminsteps=20
      end
      if $try = 3
        option gminsteps=0
      end
      op
      let stray = (max(v(drv), v(xdut.xnet.tap)) gt $rail + 0.1) + (abs(v(el) - v(in)) gt 1e-3)
      if stray = 0
        set straying = 0
      else
        echo "  try $try at step $index strays"
      end
    end
  end
  option gminsteps=1
  if $straying = 1
    let count = $bad + 1
    set bad = "$&count"
  end
  let value = v(out)
  set out$index = "$&value"
  if $index = 0
    let offset_mv = (v(iref) - v(xgb.vref)) * 1e3
    let dv_mv = (v(xgb.vref) - v(vclamp)) * 1e3
    let vbc = v(vbc)
    let r_replica = 4 * (v(iref) - v(vclamp)) / 4e-9
    let rep_i1 = @m.xgb.xrep1.xpa1.msky130_fd_pr__pfet_g5v0d10v5[id]
    let rep_i2 = @m.xgb.xrep2.xpa1.msky130_fd_pr__pfet_g5v0d10v5[id]
    let rep_i3 = @m.xgb.xrep3.xpa1.msky130_fd_pr__pfet_g5v0d10v5[id]
    let rep_i4 = @m.xgb.xrep4.xpa1.msky130_fd_pr__pfet_g5v0d10v5[id]
    print offset_mv dv_mv vbc r_replica rep_i1 rep_i2 rep_i3 rep_i4
    let rest_cha = v(xdut.xnet.cha) - v(in)
    set rest_cha = "$&rest_cha"
    set r_replica = "$&r_replica"
  end
  if $index = 1
    let div_ratio = (v(xdut.xnet.dtop) - v(vclamp)) / (v(xdut.xnet.tap) - v(vclamp))
    let r_pixel = (v(xdut.xnet.cha) - v(in) - $rest_cha) / step_size
    let chain_ratio = r_pixel / $r_replica
    print div_ratio r_pixel chain_ratio
  end
end

* ---- figures -------------------------------------------------------------
let bad_points = $bad
let gain_out_err_pct = 100 * (($out1 - $out0) / step_size / 1e9 - 1)
let gain_in_err_pct = 100 * (($out0 - $out2) / step_size / 1e9 - 1)
print bad_points gain_out_err_pct gain_in_err_pct
.endc
.end
