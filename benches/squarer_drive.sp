squarer_drive
* ============================================================================
* squarer_drive.sp         squaring amplifier timing under supply ripple
* ============================================================================
* Start: EN low and the sines at their zero crossing at t = 0, EN rises at
* 2 us, figures from the fifth rising CLK edge on.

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
.param ripple    = 0.03
.param frequency = 32768
.param r_source  = 100k
.param c_xi      = 5.5p
.param c_xo      = 11p

* The source amplitude is raised by the RC divider so the pins swing as stated.
.param drive_xi = {amplitude*sqrt(1 + (6.2832*frequency*r_source*c_xi)**2)}
.param drive_xo = {0.5*amplitude*sqrt(1 + (6.2832*frequency*r_source*c_xo)**2)}

* ----------------------------------------------------------------------------
* Supply with 1 MHz square ripple, enable
* ----------------------------------------------------------------------------
Vsupply  supply 0    PULSE({vdd-ripple/2} {vdd+ripple/2} 0 2n 2n 498n 1u)
Rsupply  supply VDD  2
Vsense   VDD    VDD_CELL 0
Ven      en_src 0    PULSE(0 {vdd} 2u 20n 20n 10 20)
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
save v(OUT) i(Vsense)
let edges  = 36
let skip   = 4
let run_us = 1e6*(edges + skip + 1)/32768

* ----------------------------------------------------------------------------
* Three cases: 270 mV, 200 mV, 270 mV with XI 50 mV above XO
* ----------------------------------------------------------------------------
let case = 0
while case < 3
  if case = 1
    alterparam amplitude = 0.2
    reset
  end
  if case = 2
    alterparam amplitude = 0.27
    alterparam mean_xi = 0.3
    reset
  end

* Set trtol and reltol after each reset, which restores the defaults. The
* default trtol leaves 25 ns of numerical jitter on the period at 50 ns steps.
  option trtol=1 reltol=1e-4
  tran 50n $&run_us{u} 0 50n

* Rising edges at 0.9 V on the buffer output, and the falls between them
  let rises = vector(edges)
  let falls = vector(edges)
  let k = 1
  while k <= edges
    let n = k + skip
    meas tran t_rise when v(OUT)=0.9 rise=$&n
    meas tran t_fall when v(OUT)=0.9 fall=1 td=t_rise
    let rises[k-1] = t_rise
    let falls[k-1] = t_fall
    let k = k + 1
  end

* Period spread, mean period and duty cycle
  let periods = vector(edges - 1)
  let highs   = vector(edges - 1)
  let k = 0
  while k < edges - 1
    let periods[k] = rises[k+1] - rises[k]
    let highs[k]   = falls[k] - rises[k]
    let k = k + 1
  end
  let pp_ns   = 1e9*(vecmax(periods) - vecmin(periods))
  let mean_us = 1e6*mean(periods)
  let duty    = 100*mean(highs)/mean(periods)
  let t_from  = rises[0]
  let t_to    = rises[edges-1]
  meas tran i_mean avg i(Vsense) from=$&t_from to=$&t_to
  let idd_na  = 1e9*i_mean

  if case = 0
    echo "duty_pct = $&duty"
    echo "period_pp_ns = $&pp_ns"
    echo "period_mean_us = $&mean_us"
    echo "idd_na = $&idd_na"
  end
  if case = 1
    echo "duty_200mv_pct = $&duty"
    echo "period_pp_200mv_ns = $&pp_ns"
    echo "period_mean_200mv_us = $&mean_us"
  end
  if case = 2
    echo "duty_offset_pct = $&duty"
    echo "period_pp_offset_ns = $&pp_ns"
  end
  let case = case + 1
end
.endc
.end
