sunode load pre-sweep: {{title}}
* ---------------------------------------------------------------------------
* presweep.sp   load pre-sweep up to the largest transition
* ---------------------------------------------------------------------------
{{header}}
{{params}}
{{stimulus}}
Cload {{output}} 0 {cload}

.control
set numdgt=17
save v({{related}}) v({{output}})
compose ramps values {{ramps}}
compose loads values {{loads}}

* Vectors carried from point to point are made before the first analysis,
* because a vector made later belongs to that analysis' plot and is lost.
let points = length(ramps)
let expect_delay = {{delay_guess}}
let expect_transition = {{transition_guess}}
let last_ramp = ramps[0]
let last_load = loads[0]
let ramp = 0
let load = 0
let grow = 1
let settle = 0
let tedge = 0
let tstop = 0
let tend = 0
let k = 0

while k < points
  let ramp = ramps[k]
  let load = loads[k]

  * stop time from the previous point, scaled by load or ramp growth
  let grow = 1
  if load / last_load > grow
    let grow = load / last_load
  end
  if ramp / last_ramp > grow
    let grow = ramp / last_ramp
  end
  let expect_delay = expect_delay * grow
  let expect_transition = expect_transition * grow
  let settle = {{settle_base}} + {{settle_factor}} * expect_transition
  let tedge = {{held}} * settle
  let tstop = tedge + ramp + expect_delay + 2 * expect_transition + {{margin}}
  * $& prints six digits, so the end must clear the stop time by a share of
  * it; 1 ps alone is lost in the rounding once the stop time nears 1 us
  let tend = tstop * 1.001 + 1e-12

  alterparam settle = $&settle
  alterparam tedge = $&tedge
  alterparam tramp = $&ramp
  alterparam cload = $&load
  reset
  tran {{step}} $&tend 0 {{tmax}}

  meas tran input_cross when v({{related}})={{input_level}} {{input_edge}}=1 td=$&tedge
  meas tran output_cross when v({{output}})={{output_level}} {{output_edge}}=1 td=$&tedge
  meas tran lower_cross when v({{output}})={{lower_level}} {{output_edge}}=1 td=$&tedge
  meas tran upper_cross when v({{output}})={{upper_level}} {{output_edge}}=1 td=$&tedge
  meas tran start_level find v({{output}}) at=$&tedge
  meas tran end_level find v({{output}}) at=$&tstop
  let delay = output_cross - input_cross
  let swing = abs(upper_cross - lower_cross)
  let slew = swing / {{derate}}

  * Values under their printed names, in the transient's plot
  let slew_{$&k} = slew
  let start_{$&k} = start_level
  let end_{$&k} = end_level
  let stop_{$&k} = tstop
  foreach field slew start end stop
    echo -n "value: "
    print {$field}_{$&k}
  end

  * expectations for the next point
  let expect_delay = delay
  if expect_delay < 0
    let expect_delay = 0
  end
  let expect_transition = swing / {{span}}
  let last_ramp = ramp
  let last_load = load
  let k = k + 1
end
.endc
.end
