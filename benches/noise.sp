noise: output noise of the pixel at 200 MV/A
* ---------------------------------------------------------------------------
* noise.sp: output noise of the pixel at 200 MV/A
* ---------------------------------------------------------------------------

.options reltol=1e-6 abstol=1e-17 vntol=1e-9
* The chain holds nodes of 200 MOhm and more, where the looser tolerances of
* dc.sp leave OUT a few millivolts off and the noise a percent off.
* case_vclamp picks one VCLAMP for a test; at zero every VCLAMP runs.
.param case_vclamp=0
.csparam case_vclamp = {case_vclamp}

* ===========================================================================
* Supplies, bias and gain select
* ===========================================================================
VDD   vdd     0       {vdd}
VDDB  vddb    0       {vdd}
VCL   vclamp  0       1.65
VG1   gsel1   0       0
VG0   gsel0   0       {vdd}
VROW  row     0       {vdd}
VROWB rowb    0       0
IBIAS vddb    vbn     1u
IREF  vddb    iref    4n
IDV   vddb    idv     1u
XGB   vclamp iref idv vbc vbn gsel1 vddb 0 gain_bias

* ===========================================================================
* Pixel, electrode, load and input source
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
set mv = _mv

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

  * ---- operating point ----------------------------------------------------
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
      alter vg0 dc = 0
      destroy all
      op
      alter vg0 dc = $rail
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
        echo "  the op at VCLAMP $try V strays: DRV $&drive V, TAP $&tap V, IN $&offset V from VCLAMP"
      end
    end
  end
  if $settled = 0
    echo "error: every op at VCLAMP $vcl V, and at its neighbours, settled on a false solution"
    quit 1
  end
  if $used ne $vcl
    echo "  VCLAMP $vcl V is measured at VCLAMP $used V"
  end

  * ---- spectrum at OUT ----------------------------------------------------
  * A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, which
  * pulls the sum down or, once it wins, leaves a nan. Each check below must
  * hold outright, so that a nan or a missing vector fails it. The last 1
  * keeps each element's part, and the plots are found by place, since
  * ngspice numbers them by a count of its own.
  noise v(out) iin dec 20 1 10k 1
  set totals = $curplot
  setplot previous
  let spectrum = onoise_spectrum
  let points = length(spectrum)
  let average = mean(spectrum)
  let least = vecmin(spectrum)
  let transimpedance = spectrum[0]/inoise_spectrum[0]
  set sound = 0
  if average > 0
    if least > 0
      set sound = 1
    end
  end
  if $sound = 0
    echo "error: the output noise density at VCLAMP $vcl V reads $&least V/rtHz at least, or is not a number"
    quit 1
  end

  * The noise run solves its own op, so its 1 Hz transimpedance is held
  * within a factor of two of 200 MV/A as a check that it kept the clamp's.
  set sound = 0
  if transimpedance > 100e6
    if transimpedance < 400e6
      set sound = 1
    end
  end
  if $sound = 0
    echo "error: the noise run at VCLAMP $vcl V sees $&transimpedance V/A at 1 Hz, so its op strayed"
    quit 1
  end
  let running = integ(spectrum^2)
  let integral = sqrt(running[points - 1])
  set integrated = "$&integral"

  * ---- integrated noise and its parts -------------------------------------
  setplot $totals
  let integral = $integrated
  let total = onoise_total
  let electrode = onoise_total_rs
  let cell = onoise_total_rel
  let own = total^2 - electrode^2 - cell^2
  set sound = 0
  if total > 0
    if abs(integral/total - 1) < 0.02
      if electrode > 0
        if cell > 0
          if own > 0
            set sound = 1
          end
        end
      end
    end
  end
  if $sound = 0
    echo "error: at VCLAMP $vcl V the integrated noise reads $&total V, its spectrum $&integral V, RS $&electrode V, REL $&cell V"
    quit 1
  end

  * The kit gives the chain's devices at Vds = 0 about 0.7 of 4kT gds, so
  * the chain's share of the pixel's part reads about a sixth low.
  let millivolts = 1e3*total
  let series = 1e3*electrode
  let pixel = 1e3*sqrt(own)
  echo "vn_200m$label$mv = $&millivolts"
  echo "vn_rs_200m$label$mv = $&series"
  echo "vn_pixel_200m$label$mv = $&pixel"
  if $vcl = 1.65
    echo "vn_200m_mv = $&millivolts"
  end
end
.endc
.end
