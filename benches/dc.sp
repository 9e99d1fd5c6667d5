dc: clamp error and supply current of the pixel over VCLAMP
* ---------------------------------------------------------------------------
* dc.sp: clamp error and supply current of the pixel over VCLAMP
* ---------------------------------------------------------------------------

.options reltol=1e-5 abstol=1e-15 vntol=1e-8
* Newton fails at most sweep points in the kit's HSPICE mode; with the
* default 50 iterations the gmin stepping that follows can settle on a false
* solution at slow_hot, which 200 avoid.
.options itl2=200
* Mismatch draws and the supply and temperature extremes sweep VCLAMP at its
* ends and middle only, where the offset and the headroom show. The 0.1 V
* sweep runs once, without mismatch at the typical supply of 3.3 V, which no
* extreme and no other corner shares; the datasheet takes its curve there.
.csparam drawn = {MC_MM_SWITCH}
.csparam typical_supply = {abs(vdd - 3.3) < 1e-6}

* ===========================================================================
* Supplies, bias and gain select
* ===========================================================================
* The pixel has a supply of its own, so that VDD carries only its current.
VDD   vdd     0       {vdd}
VDDB  vddb    0       {vdd}
VCL   vclamp  0       1.65
VG1   gsel1   0       0
VG0   gsel0   0       0
VROW  row     0       {vdd}
VROWB rowb    0       0
IBIAS vddb    vbn     1u
IREF  vddb    iref    4n
IDV   vddb    idv     1u
XGB   vclamp iref idv vbc vbn gsel1 vddb 0 gain_bias

* ===========================================================================
* Pixel, electrode and load
* ===========================================================================
XDUT  in vclamp drv drv out col row rowb vbn vbc gsel1 gsel0 vdd 0 clamp_pixel
RS    in      el      100meg
CEL   el      0       5p
REL   el      0       1500g
CL    col     0       5p

.control
set num_threads=1
let supply = @vdd[dc]
set rail = "$&supply"

* ---- each gain over the VCLAMP range ------------------------------------
* In the kit's HSPICE mode a sweep point can settle on a false solution, with
* an xhigh body on the negative-resistance branch of its voltage coefficient
* and DRV or the divider beyond the rails, or on ngspice's transient operating
* point, which leaves CEL partly charged and the electrode off IN. Each sweep
* starts from the last one's solution, so the gains run up, down and up
* again. A sweep that strays is run again after a reset, because a start on
* the false solution overflows the xhigh body's expression: from the other
* end, then in 0.1 V steps from each end, then with the fixed gmin ladder and
* with source stepping. A run whose every try strays is void.
set step = 0.65
if drawn = 0
  if typical_supply > 0
    set step = 0.1
  end
end
echo "VCLAMP swept in $step V steps"
foreach gain 2m 200m 1g
  if $gain = 2m
    set level1 = 0
    set level0 = 0
    set error_name = clamp_error_2m_mv
    set idd_name = idd_2m_ua
  end
  if $gain = 200m
    set level1 = 0
    set level0 = $rail
    set error_name = clamp_error_200m_mv
    set idd_name = idd_200m_ua
  end
  if $gain = 1g
    set level1 = $rail
    set level0 = 0
    set error_name = clamp_error_1g_mv
    set idd_name = idd_1g_ua
  end
  set straying = 1
  foreach try 1 2 3 4 5 6
    if $straying = 1
      if $try = 5
        option gminsteps=20
      end
      if $try = 6
        option gminsteps=0
      end
      set span = $step
      if $try > 2
        set span = 0.1
      end
      let back = -$span
      if $try > 1
        reset
      end
      * reset re-reads the deck and drops every alter, so each try sets the gain again.
      alter vg1 dc = $level1
      alter vg0 dc = $level0
      let downward = ($try = 2) + ($try = 4)
      if $gain = 200m
        let downward = 1 - downward
      end
      if downward > 0
        dc vcl 2.3 1.0 $&back
      else
        dc vcl 1.0 2.3 $span
      end
      let high = vecmax(v(drv))
      let high_tap = vecmax(v(xdut.xnet.tap))
      let low_tap = vecmin(v(xdut.xnet.tap))
      let electrode = vecmax(abs(v(el) - v(in)))
      if high < supply + 0.1
        if high_tap < supply + 0.1
          if low_tap > -0.1
            if electrode < 1e-3
              set straying = 0
            end
          end
        end
      end
      if $straying = 1
        echo "  try $try at $gain strays: DRV up to $&high V, TAP $&low_tap V to $&high_tap V, electrode $&electrode V off IN"
      end
    end
  end
  option gminsteps=1
  if $straying = 1
    echo "error: every sweep at $gain settled on a false solution beyond the rails"
    quit 1
  end
  let select1 = vecmax(abs(v(gsel1) - $level1))
  let select0 = vecmax(abs(v(gsel0) - $level0))
  if select1 + select0 > 1e-6
    echo "error: the sweep printed under $gain ran with GSEL1 or GSEL0 at another level"
    quit 1
  end
  let error = abs(v(in) - v(vclamp)) * 1e3
  let worst = vecmax(error)
  let current = vecmax(-i(vdd)) * 1e6
  let bias = vecmin(v(vbc))
  echo "$error_name = $&worst"
  echo "$idd_name = $&current"
  echo "vbc_least_$gain = $&bias"
end
.endc
.end
