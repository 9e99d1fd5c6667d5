ac: transimpedance, bandwidth and peaking of each gain
* ---------------------------------------------------------------------------
* ac.sp: transimpedance, bandwidth and peaking of each gain
* ---------------------------------------------------------------------------

.options reltol=1e-6 abstol=1e-17 vntol=1e-9
* The chain holds nodes of 200 MOhm and more, where the looser tolerances of
* dc.sp leave OUT a few millivolts off.
* case_vclamp and case_gain (V/A) pick one case for a test; at zero every
* case runs.
.param case_vclamp=0 case_gain=0 sweep_top=100meg
.csparam case_vclamp = {case_vclamp}
.csparam case_gain   = {case_gain}
.csparam sweep_top   = {sweep_top}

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
* Pixel, electrode, load and test current
* ===========================================================================
* The load sits on OUT, so COL hangs on the row switch alone.
XDUT  in vclamp drv drv out col row rowb vbn vbc gsel1 gsel0 vdd 0 clamp_pixel
IIN   0       in      dc 0    ac 1
RS    in      el      100meg
CEL   el      0       5p
REL   el      0       1500g
CL    out     0       5p

.control
set num_threads=1
let supply = @vdd[dc]
set rail = "$&supply"
let edge = 1/sqrt(2)
set mohm = _mohm
set khz = _khz

foreach vcl 1.0 1.65 2.3
  if case_vclamp > 0
    if abs(case_vclamp - $vcl) > 1e-3
      continue
    end
  end

  * ---- labels and neighbours ----------------------------------------------
  set label = _v1p0
  set near = 1.05
  set far = 1.1
  if $vcl = 1.65
    set label = _v1p65
    set near = 1.7
    set far = 1.6
  end
  if $vcl = 2.3
    set label = _v2p3
    set near = 2.25
    set far = 2.2
  end
  echo
  echo "---- VCLAMP $vcl V ----"

  foreach gain 2m 200m 1g
    if $gain = 2m
      set tag = _2m
      set nominal = 2e6
    end
    if $gain = 200m
      set tag = _200m
      set nominal = 200e6
    end
    if $gain = 1g
      set tag = _1g
      set nominal = 1e9
    end
    set wanted = 1
    if case_gain > 0
      if abs(case_gain/$nominal - 1) > 1e-3
        set wanted = 0
      end
    end
    if $wanted = 1
      * ---- operating point ------------------------------------------------
      * In the kit's HSPICE mode an op can settle on a false solution, with an
      * xhigh body on the negative-resistance branch of its voltage coefficient
      * and DRV or the divider tap beyond the rails. A fresh op at 200 MV/A and
      * VCLAMP 2.3 V does so, while one that starts from the 2 MV/A solution,
      * whose poly resistor holds the loop, does not. Each op therefore follows
      * one at 2 MV/A, and a stray op is tried again at the neighbouring VCLAMP.
      set settled = 0
      foreach try $vcl $near $far
        if $settled = 0
          alter vcl dc = $try
          alter vg1 dc = 0
          alter vg0 dc = 0
          destroy all
          if $gain = 200m
            op
            alter vg0 dc = $rail
          end
          if $gain = 1g
            op
            alter vg1 dc = $rail
          end
          op
          let drive = v(drv)
          let tap = v(xdut.xnet.tap)
          let offset = abs(v(in) - v(vclamp))
          if drive > -0.1
            if drive < supply + 0.1
              if tap > -0.1
                if tap < supply + 0.1
                  if offset < 0.05
                    set settled = 1
                    set used = $try
                  end
                end
              end
            end
          end
          if $settled = 0
            echo "  the op at VCLAMP $try V and $gain strays: DRV $&drive V, TAP $&tap V, IN $&offset V from VCLAMP"
          end
        end
      end
      if $settled = 0
        echo "error: every op at VCLAMP $vcl V and $gain, and at its neighbours, settled on a false solution"
        quit 1
      end
      if $used ne $vcl
        echo "  $gain at VCLAMP $vcl V is measured at VCLAMP $used V"
      end

      * ---- transimpedance -------------------------------------------------
      * The ac run solves its own op, so its 1 Hz value is held within a factor
      * of two of the gain as a check that the run kept the clamp's solution.
      ac dec 40 1 $&sweep_top
      let magnitude = mag(v(out))
      let points = length(magnitude)
      let index = vector(points)
      let low = magnitude[0]
      let ratio = magnitude/low
      set sound = 0
      if low > $nominal/2
        if low < $nominal*2
          set sound = 1
        end
      end
      if $sound = 0
        echo "error: the ac run at $gain and VCLAMP $vcl V reads $&low V/A at 1 Hz, so its op strayed"
        quit 1
      end

      * ---- bandwidth: first fall through -3 dB ----------------------------
      * The chain's devices sit microvolts from Vds = 0, and the kit's charge
      * model changes with the sign of their Vds: at 200 MV/A the bandwidth
      * reads 13.7 kHz with one sign and 14.6 kHz with the other.
      let first = points - vecmax((ratio lt edge)*(points - index))
      set found = 0
      if first < points - 0.5
        set found = 1
      end
      if $found = 0
        echo "error: |Z| at $gain and VCLAMP $vcl V stays within 3 dB of its 1 Hz value up to $&sweep_top Hz"
        quit 1
      end
      let before = first - 1
      let lower = real(frequency[before])
      let upper = real(frequency[first])
      let share = (db(edge) - db(ratio[before]))/(db(ratio[first]) - db(ratio[before]))
      let bandwidth = 10^(log10(lower) + share*(log10(upper) - log10(lower)))

      * ---- peaking: highest |Z| -------------------------------------------
      let peak = vecmax(ratio)
      let top = points - vecmax((ratio ge peak)*(points - index))
      set found = 0
      if top < points - 1.5
        set found = 1
      end
      if $found = 0
        echo "error: |Z| at $gain and VCLAMP $vcl V still rises at $&sweep_top Hz, the end of the sweep"
        quit 1
      end

      let transimpedance = low/1e6
      let kilohertz = bandwidth/1e3
      echo "zt$tag$label$mohm = $&transimpedance"
      echo "bw$tag$label$khz = $&kilohertz"
      echo "peak$tag$label = $&peak"
      if $gain = 2m
        echo "bw_2m_khz = $&kilohertz"
      end
      if $gain = 200m
        echo "bw_200m_khz = $&kilohertz"
      end
    end
  end
end
.endc
.end
