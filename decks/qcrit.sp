sunode critical charge: {{title}}
* ---------------------------------------------------------------------------
* qcrit.sp   charge bisection at one storage net
* ---------------------------------------------------------------------------
{{params}}
{{header}}
{{stimulus}}
{{breakpoints}}
Vqcrit_return {{return}} 0 0
Bqcrit_temper qcrit_temper 0 V=temper

.control
set numdgt=17
save v({{net}}) v({{output}}) v(qcrit_temper)
setplot const

* Temperatures, and for the clock low and high the time that the clock
* moves and the side that the output crosses to. Each list ends in an
* unused 0, because ngspice cannot index a vector of length one.
compose temperatures values {{temperatures}} 0
compose phase_times values {{phase_times}} 0
compose output_signs values {{output_signs}} 0
let net_sign = {{net_sign}}
let half = {{half}}
let qmin = {{q_min}}
let qmax = {{q_max}}
let last = {{steps}} + 1
let tpulse = {{tpulse}}
let tsample = {{tsample}}

* The flip decision reads half, printed once for the replay
echo -n "value: "
print half

* Loop state lives in the const plot, which destroy all keeps
let temperature = 0
let temperature_index = 0
let phase = 0
let tphase = 0
let output_sign = 0
let low = 0
let high = 0
let try = 0
let run = 0
let stop = 0

while temperature_index lt {{temperature_count}}
  let const.temperature = temperatures[temperature_index]
  let const.phase = 0
  while phase lt 2
    let const.tphase = phase_times[phase]
    let const.output_sign = output_signs[phase]
    alterparam tphase = $&tphase
    let const.low = qmin
    let const.high = qmax
    let const.run = 0
    let const.stop = 0

    * Bracket ends first, then the bisection steps
    while (run le last) and (stop eq 0)
      if run eq 0
        let const.try = qmin
      else
        if run eq 1
          let const.try = qmax
        else
          let const.try = sqrt(low * high)
        end
      end
      alterparam pulse_charge = $&try
      reset
      option temp = $&temperature
      tran {{step}} {{tstop}} 0 {{tmax}}

{{measure}}
      let flip = (net_sign * (net_after - half) gt 0) * (output_sign * (output_after - half) gt 0)
      let t{$&temperature_index}_p{$&phase}_s{$&run}_charge = try
      let t{$&temperature_index}_p{$&phase}_s{$&run}_flip = flip
      foreach field charge flip
        echo -n "value: "
        print t{$&temperature_index}_p{$&phase}_s{$&run}_$field
      end

      * A flip at q_min or none at q_max ends this phase
      if run eq 0
        if flip
          let const.stop = 1
        end
      end
      if run eq 1
        if flip eq 0
          let const.stop = 1
        end
      end
      if run gt 1
        if flip
          let const.high = try
        else
          let const.low = try
        end
      end
      let const.run = run + 1
      destroy all
    end

    * destroy all has left the const plot current, so the run count's
    * vector is removed once printed to keep const to the loop state
    let t{$&temperature_index}_p{$&phase}_runs = run
    echo -n "value: "
    print t{$&temperature_index}_p{$&phase}_runs
    unlet t{$&temperature_index}_p{$&phase}_runs
    let const.phase = phase + 1
  end
  let const.temperature_index = temperature_index + 1
end
.endc
.end
