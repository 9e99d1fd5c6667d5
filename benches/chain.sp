chain: feedback network resistance, bias floor, linearity and transfer
* ---------------------------------------------------------------------------
* chain.sp: feedback network resistance, bias floor, linearity and transfer
* ---------------------------------------------------------------------------
* Run with signoff sim at each corner, on the extracted feedback_chain and,
* with --schematic --at wells=0, on its schematic.

.param wells=1
* gmin stays at ngspice's 1 pS unless --at gmin=VALUE sets it, so that a DC
* figure can be shown at two values of the conductance across every junction.
.param gmin=1e-12
.csparam gmin_set={gmin}
* More Newton iterations before ngspice falls back to gmin stepping and a
* transient operating point, which settle on false points in the chain's
* high-impedance nodes once no junction diode holds them.
.options itl1=1000 itl2=1000
.options reltol=1e-6 abstol=1e-17 vntol=1e-9

* ===========================================================================
* Supplies and gain select
* ===========================================================================
VDD   vdd     0       {vdd}
VCL   vclamp  0       1.0
VG1   gsel1   0       0
VG0   gsel0   0       {vdd}

* ===========================================================================
* Network between FB and IN
* ===========================================================================
* IN is held at VCLAMP, as an op-amp of infinite gain holds it, and VAMM
* carries the current that reaches IN. FB is driven from VFB, so that the
* transimpedance is 1/Y21 without a loop that could settle on a wrong state.
VBC   vbc     0       {vdd}
VFB   fb      vclamp  0     ac 1
VAMM  in      vclamp  0     ac 0
xdut  fb in vclamp vbc vdd 0 gsel1 gsel0 feedback_chain

* ===========================================================================
* Thermal voltage
* ===========================================================================
* The gate floor is 4 UT at the run's temperature, which signoff sets with
* .temp, and a B-source is the one element that reads it.
BUT   ut      0       V = 8.617333262e-5*(temper + 273.15)

* ===========================================================================
* Operating point
* ===========================================================================
* At GSEL 10 the midpoint of the S200M NOR sits between two off PFETs, and
* with this bench's abstol the 1 GV/A op failed (NaN) or settled 4 mV astray
* on the extracted network. 1 pS to ground gives that node a value, as gmin
* does for every junction.
RHOLD xdut.xsw.xs200m 0 1e12

* ===========================================================================
* Well junctions
* ===========================================================================
* Magic's extraction carries each well's area and no perimeter, so the
* perimeter part is added from the drawn wells as capacitance with no DC path.
* REFN4 is the kit's whole diode for the n-well of node N4 and REFSIDE4 its
* perimeter part alone, each on a source of its own.
.include $ROOT/build/sky130/wells/feedback_chain.spice
VREFN4    refn4    0  1.65  ac 1
XREFN4    0 refn4    sky130_fd_pr__model__parasitic__diode_pd2nw area={well_xch_n4_area} perim={well_xch_n4_perim}
VREFSIDE4 refside4 0  1.65  ac 1
XREFSIDE4 0 refside4 sky130_fd_pr__model__parasitic__diode_pd2nw area=1e-06 perim={well_xch_n4_perim}

.control
set num_threads=1
set conductance = "$&gmin_set"
option gmin=$conductance
let picosiemens = 1e12*gmin_set
echo "gmin_ps = $&picosiemens"
let supply = @vdd[dc]
set rail = "$&supply"
set ff = _ff
op

foreach vcl 1.0 1.65 2.3
  set label = _v1p0
  if $vcl = 1.65
    set label = _v1p65
  end
  if $vcl = 2.3
    set label = _v2p3
  end
  alter vcl dc = $vcl
  echo
  echo "---- VCLAMP $vcl V ----"

  * ---- chain resistance against VBC, 200 MV/A select ----------------------
  alter vg1 dc = 0
  alter vg0 dc = $rail
  alter vfb acmag = 1
  alter vamm acmag = 0
  set vb = "$rail"
  set found200 = 0
  set found125 = 0
  set points = 0
  echo "  VBC (V)    chain R (ohm)"
  while $points < 80
    alter vbc dc = $vb
    destroy all
    ac lin 1 1 1
    let r = 1/real(i(vamm))
    echo "  $vb  $&r"
    if $points > 0
      if r < 0.999*$rprev
        echo "error: the chain reads $&r ohm at VBC $vb V, below $rprev ohm at $vprev V, so an operating point went astray"
        quit 1
      end
    end
    if $vb = $rail
      let rcell = r/8
      echo "r_min_cell$label = $&rcell"
      let margin16 = 100*(16e6 - rcell)/16e6
      let margin25 = 100*(25e6 - rcell)/25e6
      echo "reach_16m$label = $&margin16"
      echo "reach_25m$label = $&margin25"
    end
    if $found125 = 0
      if r > 125e6
        set found125 = 1
        set lo125 = "$vb"
        set rlo125 = "$&r"
        set hi125 = "$vprev"
        set rhi125 = "$rprev"
      end
    end
    if $found200 = 0
      if r > 200e6
        set found200 = 1
        set lo200 = "$vb"
        set rlo200 = "$&r"
        set hi200 = "$vprev"
        set rhi200 = "$rprev"
      end
    end
    set vprev = "$vb"
    set rprev = "$&r"
    if r > 2e10
      break
    end
    let next = $vb - 0.1
    if next < 0.2
      break
    end
    set vb = "$&next"
    let counter = $points + 1
    set points = "$&counter"
  end
  if $found200 = 0
    echo "error: the chain does not reach 200 MOhm between VBC 0.2 V and the rail"
    quit 1
  end

  * ---- VBC for each target, by regula falsi on ln R ----------------------
  foreach target 200 125
    set name = vbc_125m
    if $target = 200
      set name = vbc_200m
      set lo = "$lo200"
      set rlo = "$rlo200"
      set hi = "$hi200"
      set rhi = "$rhi200"
    else
      set lo = "$lo125"
      set rlo = "$rlo125"
      set hi = "$hi125"
      set rhi = "$rhi125"
    end
    let want = $target*1e6
    set iteration = 0
    while $iteration < 20
      let vnew = $hi + (ln(want) - ln($rhi))*($lo - $hi)/(ln($rlo) - ln($rhi))
      set vnew = "$&vnew"
      alter vbc dc = $vnew
      destroy all
      ac lin 1 1 1
      let r = 1/real(i(vamm))
      let want = $target*1e6
      if abs(ln(r/want)) < 1e-4
        break
      end
      if r > want
        set lo = "$vnew"
        set rlo = "$&r"
      else
        set hi = "$vnew"
        set rhi = "$&r"
      end
      let counter = $iteration + 1
      set iteration = "$&counter"
    end
    if $iteration = 20
      echo "error: VBC for $target MOhm did not settle"
      quit 1
    end
    echo "$name$label = $vnew"
    set vbc$target = "$vnew"
  end

  * ---- gate nodes at each chain gain -------------------------------------
  * The post step cluster_clamp.extract.chain_floor judges the lowest gate at
  * rest against 4 UT, and reads the FB sweeps written here (200 MV/A) and
  * in the steps (1 GV/A).
  foreach gain 200 1000
    set name = gate_min_1g
    if $gain = 200
      set name = gate_min_200m
      alter vg1 dc = 0
      alter vg0 dc = $rail
      alter vbc dc = $vbc200
    else
      alter vg1 dc = $rail
      alter vg0 dc = 0
      alter vbc dc = $vbc125
    end
    op
    let gates = vector(8)
    let gates[0] = v(xdut.xch.g1)
    let gates[1] = v(xdut.xch.g2)
    let gates[2] = v(xdut.xch.g3)
    let gates[3] = v(xdut.xch.g4)
    let gates[4] = v(xdut.xch.g5)
    let gates[5] = v(xdut.xch.g6)
    let gates[6] = v(xdut.xch.g7)
    let gates[7] = v(xdut.xch.g8)
    echo "  gates at $gain MV/A (V): $&gates"
    let lowest = vecmin(gates)
    echo "$name$label = $&lowest"
    if $gain = 200
      if $vcl = 1.0
        let thermal = 1e3*v(ut)
        let celsius = v(ut)/8.617333262e-5 - 273.15
        echo "ut_mv = $&thermal"
        echo "temp_c = $&celsius"
      end

      * FB from ground to the rail at 200 MV/A for the floor. ngspice starts
      * each analysis from the last solution, and a jump from rest failed on
      * the extracted network, so the sweep is led out from rest and back.
      let bottom = -$vcl
      let top = $rail - $vcl
      set bottom = "$&bottom"
      set top = "$&top"
      destroy all
      dc vfb 0 $bottom -0.01
      destroy all
      dc vfb $bottom $top 0.01
      let current = i(vamm)
      set txt = .txt
      set wr_singlescale
      set wr_vecnames
      wrdata floor_200m$label$txt current v(xdut.xch.g1) v(xdut.xch.g2) v(xdut.xch.g3) v(xdut.xch.g4) v(xdut.xch.g5) v(xdut.xch.g6) v(xdut.xch.g7) v(xdut.xch.g8)
      unset wr_singlescale
      unset wr_vecnames
      destroy all
      dc vfb $top 0 -0.01
    end
  end

  * ---- 2 MOhm path ---------------------------------------------------------
  alter vg1 dc = 0
  alter vg0 dc = 0
  ac lin 1 1 1
  let total = 1/real(i(vamm))
  let poly = real(v(xdut.r2m))/real(i(vamm))
  echo "r_2m_path$label = $&total"
  echo "r_2m_poly$label = $&poly"

  * ---- capacitance from IN to ground at each gain, FB held --------------
  alter vfb acmag = 0
  alter vamm acmag = 1
  alter vrefn4 dc = $vcl
  alter vrefside4 dc = $vcl
  destroy all
  ac lin 1 1e4 1e4
  let omega = 2*pi*1e4
  let model = -1e15*imag(i(vrefn4))/omega
  let side = -1e15*imag(i(vrefside4))/omega
  * The include's capacitors on N1 to N7, each read as its current over the
  * voltage of the DUT's own node, so that the figure comes from the DUT.
  let added_n1 = -1e15*imag(i(v.xwell_xch_n1.vsense)/v(xdut.xch.n1))/omega
  let added_n2 = -1e15*imag(i(v.xwell_xch_n2.vsense)/v(xdut.xch.n2))/omega
  let added_n3 = -1e15*imag(i(v.xwell_xch_n3.vsense)/v(xdut.xch.n3))/omega
  let added_n4 = -1e15*imag(i(v.xwell_xch_n4.vsense)/v(xdut.xch.n4))/omega
  let added_n5 = -1e15*imag(i(v.xwell_xch_n5.vsense)/v(xdut.xch.n5))/omega
  let added_n6 = -1e15*imag(i(v.xwell_xch_n6.vsense)/v(xdut.xch.n6))/omega
  let added_n7 = -1e15*imag(i(v.xwell_xch_n7.vsense)/v(xdut.xch.n7))/omega
  let added = added_n1 + added_n2 + added_n3 + added_n4 + added_n5 + added_n6 + added_n7
  echo "c_n4_model$label$ff = $&model"
  echo "c_n4_side_model$label$ff = $&side"
  echo "c_n4_added$label$ff = $&added_n4"
  echo "c_wells_added$label$ff = $&added"
  if $vcl = 1.65
    echo "c_wells_added_ff = $&added"
  end
  foreach gain 2 200 1000
    set name = c_in_1g
    alter vbc dc = $vbc125
    alter vg1 dc = $rail
    alter vg0 dc = 0
    if $gain = 2
      set name = c_in_2m
      alter vbc dc = $vbc200
      alter vg1 dc = 0
    end
    if $gain = 200
      set name = c_in_200m
      alter vbc dc = $vbc200
      alter vg1 dc = 0
      alter vg0 dc = $rail
    end
    destroy all
    ac lin 1 1e4 1e4
    let cin = 1e15*imag(-i(vamm) - i(vfb))/(2*pi*1e4)
    echo "$name$label = $&cin"
  end

  * ---- transfer from IN current to FB -----------------------------------
  alter vamm acmag = 0
  alter vfb acmag = 1
  set khz = _khz
  foreach gain 2 200 1000
    set suffix = _1g$label
    set bias = "$vbc125"
    alter vg1 dc = $rail
    alter vg0 dc = 0
    if $gain = 2
      set suffix = _2m$label
      set bias = "$vbc200"
      alter vg1 dc = 0
    end
    if $gain = 200
      set suffix = _200m$label
      set bias = "$vbc200"
      alter vg1 dc = 0
      alter vg0 dc = $rail
    end
    alter vbc dc = $bias
    destroy all
    ac lin 1 1e3 1e3
    let cfeff = 1e15*imag(i(vamm))/(2*pi*1e3)
    echo "cf_eff$suffix$ff = $&cfeff"
    destroy all
    ac lin 1 1e6 1e6
    let cfbuilt = 1e15*imag(i(vamm))/(2*pi*1e6)
    echo "cf_built$suffix$ff = $&cfbuilt"
    destroy all
    ac dec 20 1 1e7
    let zt = 1/i(vamm)
    let zmag = mag(zt)
    let zdb = db(zt)
    let zphase = 180*cph(zt)/pi
    let zlow = zmag[0]
    let peak = vecmax(zmag)/zlow
    let edge = db(zlow) - 3
    meas ac f3db_hz$suffix when zdb=$&edge fall=1
    meas ac ph10k$suffix find zphase at=1e4
    meas ac ph100k$suffix find zphase at=1e5
    let f3khz = f3db_hz$suffix/1e3
    echo "z$suffix = $&zlow"
    if $gain = 200
      if abs(zlow/200e6 - 1) > 1e-2
        echo "error: the chain reads $&zlow ohm at the VBC found for 200 MOhm"
        quit 1
      end
    end
    echo "f3db$suffix$khz = $&f3khz"
    echo "peak$suffix = $&peak"
    if $gain = 1000
      set rsmall = "$&zlow"
    end
  end

  * ---- 1 GV/A rest offset ------------------------------------------------
  * FB at rest is interpolated between two operating points 10 mV either side
  * of VCLAMP, with abstol at 1 fA for them only. Below gmin 1 pS the series
  * node of an idle select gate floats, ngspice's operating point at 1e-17 A
  * fails, and a later point can start from a false one, so the circuit is
  * read afresh with reset and every setting applied again.
  reset
  option gmin=$conductance
  option abstol=1e-15
  alter vcl dc = $vcl
  alter vbc dc = $vbc125
  alter vg1 dc = $rail
  alter vg0 dc = 0
  alter vfb dc = -0.01
  op
  let below = i(vamm)
  set below = "$&below"
  let clamp_read = v(vclamp)
  let bias_read = v(vbc)
  let select1_read = v(gsel1)
  let select0_read = v(gsel0)
  let settings = abs(clamp_read - $vcl) + abs(bias_read - $vbc125) + abs(select1_read - $rail) + abs(select0_read)
  if settings > 1e-6
    echo "error: after reset the rest point runs at VCLAMP $&clamp_read V, VBC $&bias_read V, GSEL1 $&select1_read V and GSEL0 $&select0_read V"
    quit 1
  end
  alter vfb dc = 0.01
  op
  let above = i(vamm)
  let slope = 0.02/(above - $below)
  let offset = 1e3*(-0.01 - $below*slope)
  alter vfb dc = 0
  option abstol=1e-17
  if abs(slope/$rsmall - 1) > 0.05
    echo "error: FB 10 mV either side of VCLAMP reads $&slope ohm against $rsmall ohm at 1 Hz, so an operating point went astray"
    quit 1
  end
  set mv = _mv
  echo "offset_1g$label$mv = $&offset"

  * ---- 1 GV/A large signal, steps into and out of IN --------------------
  alter vfb acmag = 0
  destroy all
  dc vfb -1.2 1.2 0.01
  let across = v(fb) - v(vclamp)
  let current = i(vamm)
  let rsmall = $rsmall
  set txt = .txt
  set wr_singlescale
  set wr_vecnames
  wrdata floor_1g$label$txt current v(xdut.xch.g1) v(xdut.xch.g2) v(xdut.xch.g3) v(xdut.xch.g4) v(xdut.xch.g5) v(xdut.xch.g6) v(xdut.xch.g7) v(xdut.xch.g8)
  unset wr_singlescale
  unset wr_vecnames
  * Steps are taken from the rest point, where no current reaches IN, and a
  * step that FB cannot reach within 1.2 V of VCLAMP leaves its zero.
  meas dc v_rest$label find across when current=0
  echo "  from rest (V)    current (A)    R/R(0)"
  foreach point 20 30 40 50 60 70 80 90 100 110 130 140 150 160 170 180 190 200 210 220
    let volts = across[$point] - v_rest$label
    let amps = current[$point]
    let ratio = volts/(amps*rsmall)
    echo "  $&volts  $&amps  $&ratio"
  end
  set pct = _pct
  foreach code 1 2 3 4
    set step = in_1n
    set amps = -1e-9
    if $code = 2
      set step = out_1n
      set amps = 1e-9
    end
    if $code = 3
      set step = in_100p
      set amps = -1e-10
    end
    if $code = 4
      set step = out_100p
      set amps = 1e-10
    end
    let v_$step$label = 0
    meas dc v_$step$label find across when current=$amps
    let reached = v_$step$label
    if reached = 0
      echo "  step_$step$label: not reached with FB within 1.2 V of VCLAMP"
    else
      let error = 100*((reached - v_rest$label)/($amps*rsmall) - 1)
      let nominal = 100*((reached - v_rest$label)/($amps*1e9) - 1)
      echo "step_$step$label$pct = $&error"
      echo "gain_$step$label$pct = $&nominal"
    end
  end
end
.endc
.end
