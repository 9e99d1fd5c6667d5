loop: phase margin of the clamp loop at each gain, VCLAMP and load
* ---------------------------------------------------------------------------
* loop.sp: clamp loop phase margin by double injection
* ---------------------------------------------------------------------------

.options reltol=1e-5 abstol=1e-15 vntol=1e-8

* Case selection for tests, where 0 runs every case: only_gain takes 2m,
* 200m or 1g, only_vclamp a VCLAMP of the list, only_load 1 for 5 pF on OUT
* and 2 for OUT unloaded.
.param only_gain   = 0
.param only_vclamp = 0
.param only_load   = 0
.csparam only_gain   = {only_gain}
.csparam only_vclamp = {only_vclamp}
.csparam only_load   = {only_load}

* ===========================================================================
* Supplies, bias and gain select
* ===========================================================================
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
* Pixel, probe, electrode and load
* ===========================================================================
* The probe opens the loop between DRV and FB for ac only: VPROBE is 0 V at
* DC, so the operating point is that of the closed loop.
XDUT   in vclamp fb drv out col row rowb vbn vbc gsel1 gsel0 vdd 0 clamp_pixel
VPROBE fb      drv     0      ac 1
IINJ   0       fb      0      ac 0
RS     in      el      100meg
CEL    el      0       5p
REL    el      0       1500g
CLOAD  out     0       5p

.control
set num_threads=1
set keepopinfo
save v(drv) v(fb) v(in) v(el) v(vclamp) v(xdut.xnet.tap) vprobe#branch
let supply = @vdd[dc]
set rail = "$&supply"
set chosen_gain = "$&only_gain"
set chosen_vclamp = "$&only_vclamp"
set chosen_load = "$&only_load"
set degrees = _deg
set kilohertz = _khz

foreach gain 2m 200m 1g
  if $gain = 2m
    alter vg1 dc = 0
    alter vg0 dc = 0
    set label = _2m
  end
  if $gain = 200m
    alter vg1 dc = 0
    alter vg0 dc = $rail
    set label = _200m
  end
  if $gain = 1g
    alter vg1 dc = $rail
    alter vg0 dc = 0
    set label = _1g
  end
  set cases = 0

  foreach vclamp 1.0 1.65 2.3
    set place = _v1p0
    if $vclamp = 1.65
      set place = _v1p65
    end
    if $vclamp = 2.3
      set place = _v2p3
    end
    alter vcl dc = $vclamp

    foreach load 1 2
      set wanted = 1
      if $chosen_gain ne 0
        if $chosen_gain ne $gain
          set wanted = 0
        end
      end
      if $chosen_vclamp ne 0
        if $chosen_vclamp ne $vclamp
          set wanted = 0
        end
      end
      if $chosen_load ne 0
        if $chosen_load ne $load
          set wanted = 0
        end
      end
      if $wanted = 1
        * ---- 5 pF on OUT, or the row switch open and OUT bare --------------
        if $load = 1
          alter vrow dc = $rail
          alter vrowb dc = 0
          alter cload = 5p
          set burden = _5pf
        else
          alter vrow dc = 0
          alter vrowb dc = $rail
          alter cload = 0
          set burden = _unloaded
        end
        set case = "$label$place$burden"

        * ---- both injections, each on a checked operating point ------------
        * Each op, and the op that starts each ac, begins again from zero by
        * gmin stepping, so a try that strays is repeated with another stepping
        * rather than from another start. keepopinfo keeps the op of each ac as
        * op1 and op2. A stepping that falls back on the transient op can leave
        * CEL uncharged, which the electrode check catches. The last try is the
        * transient op alone, run for 10 ms, twenty times RS·CEL, so that CEL
        * charges.
        set straying = 1
        foreach try 1 2 3 4
          if $straying = 1
            if $try = 2
              option gminsteps=20
            end
            if $try = 3
              option gminsteps=0
            end
            if $try = 4
              optran 0 0 0 10u 10m 0
            end
            destroy all
            alter vprobe acmag = 1
            alter iinj acmag = 0
            ac dec 40 1 1g
            alter vprobe acmag = 0
            alter iinj acmag = 1
            ac dec 40 1 1g
            alter vprobe acmag = 1
            alter iinj acmag = 0
            let drive = vector(2)
            let tap = vector(2)
            let clamp = vector(2)
            let electrode = vector(2)
            let drive[0] = op1.v(drv)
            let drive[1] = op2.v(drv)
            let tap[0] = op1.v(xdut.xnet.tap)
            let tap[1] = op2.v(xdut.xnet.tap)
            let clamp[0] = abs(op1.v(in) - op1.v(vclamp))
            let clamp[1] = abs(op2.v(in) - op2.v(vclamp))
            let electrode[0] = abs(op1.v(el) - op1.v(in))
            let electrode[1] = abs(op2.v(el) - op2.v(in))
            let high = vecmax(drive)
            let low = vecmin(drive)
            let high_tap = vecmax(tap)
            let low_tap = vecmin(tap)
            let worst_clamp = vecmax(clamp)
            let worst_electrode = vecmax(electrode)
            if high < $rail + 0.1
              if low > -0.1
                if high_tap < $rail + 0.1
                  if low_tap > -0.1
                    if worst_clamp < 0.05
                      if worst_electrode < 1e-3
                        set straying = 0
                      end
                    end
                  end
                end
              end
            end
            if $straying = 1
              echo "  try $try at $case strays: DRV $&low V to $&high V, TAP $&low_tap V to $&high_tap V, |IN - VCLAMP| $&worst_clamp V, |EL - IN| $&worst_electrode V"
            end
          end
        end
        option gminsteps=1
        optran 1 1 1 100n 10u 0
        if $straying = 1
          echo "error: every operating point at $case settled on a false solution"
          quit 1
        end

        * ---- loop gain, Tian's formula -------------------------------------
        let voltage_ratio = -ac1.v(drv) / ac1.v(fb)
        let current_ratio = ac2.vprobe#branch / (1 - ac2.vprobe#branch)
        let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)

        * ---- unity crossings, interpolated on ln|T| over ln f ---------------
        let frequencies = real(frequency)
        let level = ln(mag(loop_gain))
        let phase = cph(loop_gain) * 180 / pi
        let turns = nint(phase[0] / 360)
        let phase = phase - 360 * turns
        let count = length(level)
        let top = level[count - 1]
        if top ge 0
          let above = exp(top)
          echo "error: |T| at $case is still $&above at 1 GHz, so the sweep may miss a crossing"
          quit 1
        end
        let crossings = 0
        let least = 0
        let crossover = 0
        let index = 0
        while index < count - 1
          let here = level[index]
          let next = level[index + 1]
          let change = (here gt 0) - (next gt 0)
          if change ne 0
            let share = here / (here - next)
            let crossing = exp(ln(frequencies[index]) + share * ln(frequencies[index + 1] / frequencies[index]))
            let margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
            if crossings = 0
              let least = margin
              let crossover = crossing
            end
            if margin < least
              let least = margin
              let crossover = crossing
            end
            let crossings = crossings + 1
          end
          let index = index + 1
        end
        if crossings = 0
          let bottom = mag(loop_gain[0])
          echo "error: |T| at $case never crosses unity from $&bottom at 1 Hz to 1 GHz"
          quit 1
        end
        if crossings > 1
          echo "  $case crosses unity $&crossings times; the least margin is taken"
        end
        let crossover = crossover / 1e3
        echo "pm$case$degrees = $&least"
        echo "fc$case$kilohertz = $&crossover"

        * ---- least of the gain ---------------------------------------------
        if $cases = 0
          set gain_least = "$&least"
          set gain_worst_case = "$case"
        else
          if least < $gain_least
            set gain_least = "$&least"
            set gain_worst_case = "$case"
          end
        end
        let counter = $cases + 1
        set cases = "$&counter"
      end
    end
  end
  if $cases > 0
    echo "pm$label$degrees = $gain_least"
    echo "  least at $gain_worst_case of $cases cases"
  end
end
.endc
.end
