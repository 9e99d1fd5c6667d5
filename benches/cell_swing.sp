cell_swing: pseudo-resistor cell resistance over output swing and corners
* ---------------------------------------------------------------------------
* cell_swing.sp: one pseudo-resistor cell over swing and corners
* ---------------------------------------------------------------------------

* Both includes are looked up in the working directory. corner.spice is
* written for each run and holds the .lib line, supply, celsius and corner
* (0 tt, 1 ss, 2 ff). The tt run writes bias.spice, which corner.spice must
* include on the ss and ff runs so that VBC stays at its tt value.
.include corner.spice
.include build/spice/pseudo_resistor.spice

.options temp={celsius}
* The main cell carries 5 pA at 1 mV, so abstol sits far below its default.
.options reltol=1e-5 abstol=1e-15 vntol=1e-8
.csparam supply={supply}
.csparam celsius={celsius}
.csparam corner={corner}

* ===========================================================================
* Low-chain cell
* ===========================================================================
.subckt pseudo_resistor_wide A B VBC VDD VSS
XPA  A   G   S   A   sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1
XPB  B   G   S   B   sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1
XMCS G   VBC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1  L=2   nf=1
XMBI VDD S   G   G   sky130_fd_pr__nfet_g5v0d10v5 W=1  L=1   nf=1
.ends pseudo_resistor_wide

* ===========================================================================
* Supplies
* ===========================================================================
VDD        vdd         0      {supply}
VCLAMP     clamp       0      1.65
VBIAS_LOW  bias_low    0      0.75
VBIAS_MAIN bias_main   0      0.75

* ===========================================================================
* Cells at 0 V, at 1 mV and on the swing
* ===========================================================================
* The A terminal of every cell is fed through its own source, whose current
* is the cell current. B sits on VCLAMP.
VZERO_LOW  zero_low    clamp  0
VSTEP_LOW  step_low    clamp  0.001
VOUT_LOW   out_low     0      1.65
XZERO_LOW  zero_low    clamp  bias_low  vdd 0 pseudo_resistor_wide
XSTEP_LOW  step_low    clamp  bias_low  vdd 0 pseudo_resistor_wide
XOUT_LOW   out_low     clamp  bias_low  vdd 0 pseudo_resistor_wide

VZERO_MAIN zero_main   clamp  0
VSTEP_MAIN step_main   clamp  0.001
VOUT_MAIN  out_main    0      1.65
XZERO_MAIN zero_main   clamp  bias_main vdd 0 pseudo_resistor
XSTEP_MAIN step_main   clamp  bias_main vdd 0 pseudo_resistor
XOUT_MAIN  out_main    clamp  bias_main vdd 0 pseudo_resistor

.control
set num_threads=1
set width=132
echo
echo corner $&corner at $&celsius C and VDD $&supply V

* ---------------------------------------------------------------------------
* VBC search at tt
* ---------------------------------------------------------------------------
if corner = 0
  dc vbias_low 0.5 1.2 0.001
  let r_small = 0.001 / (i(vzero_low) - i(vstep_low))
  meas dc vbc_low when r_small=2e6 cross=1
  set bias_low = "$&vbc_low"

  dc vbias_main 0.5 1.2 0.001
  let r_small = 0.001 / (i(vzero_main) - i(vstep_main))
  meas dc vbc_main when r_small=2e8 cross=1
  set bias_main = "$&vbc_main"
else
  set bias_low = "$&bias_low_tt"
  set bias_main = "$&bias_main_tt"
end

alter vbias_low dc = $bias_low
alter vbias_main dc = $bias_main

* ---------------------------------------------------------------------------
* Small-signal resistance
* ---------------------------------------------------------------------------
op
let r_low = 0.001 / (i(vzero_low) - i(vstep_low))
let r_main = 0.001 / (i(vzero_main) - i(vstep_main))
set r_low_now = "$&r_low"
set r_main_now = "$&r_main"
echo
echo low cell   VBC $bias_low V  R $r_low_now ohm
echo main cell  VBC $bias_main V  R $r_main_now ohm

if corner = 0
  echo .csparam bias_low_tt=$bias_low > bias.spice
  echo .csparam bias_main_tt=$bias_main >> bias.spice
  echo .csparam r_low_tt=$r_low_now >> bias.spice
  echo .csparam r_main_tt=$r_main_now >> bias.spice
else
  let ratio_low = r_low / r_low_tt
  let ratio_main = r_main / r_main_tt
  echo low cell   R / R_tt $&ratio_low
  echo main cell  R / R_tt $&ratio_main
end

* ---------------------------------------------------------------------------
* Operating-point check at tt
* ---------------------------------------------------------------------------
* The step moves S by about half its size and MBI carries G along, but gm
* and gmbs of PA and PB vanish with the drain current at 0 V across. The
* cell is then the two channel conductances in series.
if corner = 0
  echo
  foreach cell low main
    let gds_pa_$cell = @m.xzero_{$cell}.xpa.msky130_fd_pr__pfet_g5v0d10v5[gds]
    let gds_pb_$cell = @m.xzero_{$cell}.xpb.msky130_fd_pr__pfet_g5v0d10v5[gds]
    let gm_pa_$cell = @m.xzero_{$cell}.xpa.msky130_fd_pr__pfet_g5v0d10v5[gm]
    let gm_pb_$cell = @m.xzero_{$cell}.xpb.msky130_fd_pr__pfet_g5v0d10v5[gm]
    let gmbs_pa_$cell = @m.xzero_{$cell}.xpa.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
    let gmbs_pb_$cell = @m.xzero_{$cell}.xpb.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
    let r_op_$cell = 1 / gds_pa_$cell + 1 / gds_pb_$cell
    let ratio_op_$cell = r_$cell / r_op_$cell
    print gds_pa_$cell gds_pb_$cell gm_pa_$cell gm_pb_$cell
    print gmbs_pa_$cell gmbs_pb_$cell r_op_$cell ratio_op_$cell
  end
end

* ---------------------------------------------------------------------------
* Gate node against VCLAMP
* ---------------------------------------------------------------------------
dc vclamp 1.0 2.3 0.65
let g_low = v(xzero_low.g)
let g_main = v(xzero_main.g)
let vc_low = v(xzero_low.s) - v(xzero_low.g)
let vc_main = v(xzero_main.s) - v(xzero_main.g)
echo
echo gate node G at VCLAMP 1.0 and 1.65 and 2.3 V
print g_low vc_low g_main vc_main

* ---------------------------------------------------------------------------
* Swing at tt
* ---------------------------------------------------------------------------
* Each half is swept outward from VCLAMP, so the first crossing of 10 % is
* the departure nearest 0 V.
if corner = 0
  alter vclamp dc = 1.65

  dc vout_low 1.649 0.45 -0.001
  let r_large = (v(out_low) - v(clamp)) / (-i(vout_low))
  let departure = abs(r_large / $r_low_now - 1)
  meas dc out_low_down when departure=0.1 cross=1
  set out_low_down = "$&out_low_down"
  dc vout_low 1.651 3.05 0.001
  let r_large = (v(out_low) - v(clamp)) / (-i(vout_low))
  let departure = abs(r_large / $r_low_now - 1)
  meas dc out_low_up when departure=0.1 cross=1
  set out_low_up = "$&out_low_up"

  dc vout_main 1.649 0.45 -0.001
  let r_large = (v(out_main) - v(clamp)) / (-i(vout_main))
  let departure = abs(r_large / $r_main_now - 1)
  meas dc out_main_down when departure=0.1 cross=1
  set out_main_down = "$&out_main_down"
  dc vout_main 1.651 3.05 0.001
  let r_large = (v(out_main) - v(clamp)) / (-i(vout_main))
  let departure = abs(r_large / $r_main_now - 1)
  meas dc out_main_up when departure=0.1 cross=1
  set out_main_up = "$&out_main_up"

  let depart_low_down = $out_low_down - 1.65
  let depart_low_up = $out_low_up - 1.65
  let depart_main_down = $out_main_down - 1.65
  let depart_main_up = $out_main_up - 1.65
  echo
  echo low cell   10 % departure at $&depart_low_down V and $&depart_low_up V across
  echo main cell  10 % departure at $&depart_main_down V and $&depart_main_up V across

  echo
  echo V across  low R  low R / 2 Mohm  main R  main R / 200 Mohm
  foreach across -1.15 -1.0 -0.5 -0.2 -0.1 -0.05 0.05 0.1 0.2 0.5 1.0 1.35
    let out = 1.65 + $across
    alter vout_low dc = $&out
    alter vout_main dc = $&out
    op
    let r_large_low = (v(out_low) - v(clamp)) / (-i(vout_low))
    let r_large_main = (v(out_main) - v(clamp)) / (-i(vout_main))
    let ratio_low = r_large_low / 2e6
    let ratio_main = r_large_main / 2e8
    echo $across $&r_large_low $&ratio_low $&r_large_main $&ratio_main
  end
end
.endc
.end
