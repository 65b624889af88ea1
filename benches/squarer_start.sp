squarer_start
* ============================================================================
* squarer_start.sp         squaring amplifier start-up from a supply ramp
* ============================================================================
* Start: all nodes at 0 V, the supply ramps from 0 to vdd in 10 us, XI and XO
* already swinging from their zero crossing at t = 0. EN follows the supply in
* the first run and rises 100 us after it has settled in the second.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/xo_squarer.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd       = 1.8
.param amplitude = 0.27
.param mean_xi   = 0.25
.param mean_xo   = 0.25
.param frequency = 32768
.param r_source  = 100k
.param c_xi      = 5.5p
.param c_xo      = 11p
.param ramp      = 10u
.param en_start  = 0
.param en_rise   = {ramp}

.param drive_xi = {amplitude*sqrt(1 + (6.2832*frequency*r_source*c_xi)**2)}
.param drive_xo = {0.5*amplitude*sqrt(1 + (6.2832*frequency*r_source*c_xo)**2)}

* ----------------------------------------------------------------------------
* Supply ramp and EN
* ----------------------------------------------------------------------------
Vsupply  supply 0    PWL(0 0 {ramp} {vdd})
Rsupply  supply VDD  2
Vsense   VDD    VDD_CELL 0
Ven      en_src 0    PWL(0 0 {en_start} 0 {en_start + en_rise} {vdd})
Ren      en_src EN   1k

* ----------------------------------------------------------------------------
* Crystal pins through their source impedance
* ----------------------------------------------------------------------------
Vxi      xi_src 0    SIN({mean_xi} {drive_xi} {frequency} 0 0 0)
Rxi      xi_src XI   {r_source}
Cxi      XI     0    {c_xi}
Vxo      xo_src 0    SIN({mean_xo} {drive_xo} {frequency} 0 0 180)
Rxo      xo_src XO   {r_source}
Cxo      XO     0    {c_xo}

* ----------------------------------------------------------------------------
* Squarer and its standard cell load
* ----------------------------------------------------------------------------
Xsquarer VDD_CELL 0 XI XO EN CLK xo_squarer
Xload    CLK 0 0 VDD VDD OUT sky130_fd_sc_hd__buf_1
Cout     OUT 0 2f

.control
set num_threads=1
let period = 1/32768
let case = 0
while case < 2

* The second run's EN rises at 110 us with a 2 ns edge.
  if case = 1
    alterparam en_start = 110u
    alterparam en_rise = 2n
    reset
  end
  option trtol=1 reltol=1e-4
  save v(OUT) v(VDD) i(Vsense)

* Run 1000 us past the start and five periods more, so any wake within the
* limit is seen
  let t_start = 10u
  if case = 1
    let t_start = 110u
  end
  let run_us = 1e6*(t_start + 1m + 6*period)
  tran 100n $&run_us{u} 0 100n

* ----------------------------------------------------------------------------
* Valid rising edges
* ----------------------------------------------------------------------------
* A valid edge crosses 90 % of the supply rising after a fall below 10 %.
* The scan walks the samples, so no measure can fail on a missing edge.
  let t      = time
  let out    = v(OUT)
  let points = length(t)
  let v_dd   = v(VDD)[points-1]
  let v_high = 0.9*v_dd
  let v_low  = 0.1*v_dd
  let edges  = vector(64)
  let count  = 0
  let armed  = 0
  let i      = 1
  while i < points
    if out[i] < v_low
      let armed = 1
    end
    if (armed = 1) & (out[i] >= v_high) & (out[i-1] < v_high) & (count < 64)
      let edges[count] = t[i-1] + (t[i]-t[i-1])*(v_high-out[i-1])/(out[i]-out[i-1])
      let count = count + 1
      let armed = 0
    end
    let i = i + 1
  end

* ----------------------------------------------------------------------------
* Wake time
* ----------------------------------------------------------------------------
* Awake at the first of five valid edges whose four periods each lie within
* 1 % of the crystal period.
  let found = -1
  let k = 0
  while (k < count - 4) & (found < 0)
    let good = 1
    let j = 0
    while j < 4
      if abs(edges[k+j+1] - edges[k+j] - period) > 0.01*period
        let good = 0
      end
      let j = j + 1
    end
    if good = 1
      let found = k
    end
    let k = k + 1
  end

  if found < 0
    echo "squarer_start: no steady clock found in run $&case, its wake time not printed"
  else
    let wake = 1e6*(edges[found] - t_start)
    if case = 0
      echo "wake_us = $&wake"

* Supply current over the last four whole periods
      let t_a = edges[count-5]
      let t_b = edges[count-1]
      meas tran i_mean avg i(Vsense) from=$&t_a to=$&t_b
      let idd_na = 1e9*i_mean
      echo "idd_na = $&idd_na"
    else
      echo "wake_enable_us = $&wake"
    end
  end
  let case = case + 1
end
.endc
.end
