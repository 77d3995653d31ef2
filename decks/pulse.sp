sunode pulse width: {{title}}
* ---------------------------------------------------------------------------
* pulse.sp   pulse-width runs over one table
* ---------------------------------------------------------------------------
* The pass criterion of each run reads base, tref, tstop, run,
* reference, try, point, label and the limit vectors, and defines pass
* with the values that it prints. run is -1 for the long end, whose delay
* becomes reference, and counts up to the point's last run after that;
* the tries block picks each run's offset and label.
{{header}}
{{params}}
.param pulse_start = {tedge - {{first_lead}}*first_ramp}
.param pulse_end = {tedge + width + {{second_tail}}*second_ramp}
.param crest = {min(1, (pulse_end - pulse_start) / (first_ramp + second_ramp))}
{{stimulus}}
Cload {{output}} 0 {cload}
.save v({{output}})

.control
set numdgt=17
setplot const

* Table points. Each list ends in an unused 0, because ngspice cannot
* index a vector of length one.
compose first_ramps values {{first_ramps}} 0
compose second_ramps values {{second_ramps}} 0
compose edge_times values {{edge_times}} 0
{{ends}}
compose last_runs values {{last_runs}} 0
let base = {{base}}
let window = {{window}}

* Limits that every run's decision reads, printed once for the replay
{{limits}}

* Loop state lives in the const plot, which destroy all keeps
let first_ramp = 0
let second_ramp = 0
let tedge = 0
let tref = 0
let tstop = 0
let good = 0
let bad = 0
let try = 0
let reference = 0
let run = 0
let last_run = 0
let point = 0

while point lt {{points}}
  let const.first_ramp = first_ramps[point]
  let const.second_ramp = second_ramps[point]
  let const.tedge = edge_times[point]
  alterparam first_ramp = $&first_ramp
  alterparam second_ramp = $&second_ramp
  alterparam tedge = $&tedge
  let const.good = long_ends[point]
  let const.bad = short_ends[point]
  let const.last_run = last_runs[point]
  let const.reference = 0

  let const.run = -1
  while run le last_run
{{tries}}
    alterparam width = $&try
    reset

    * Stop after the second ramp and the output window
    let const.tref = {{reference}}
    let const.tstop = tedge + try + {{second_tail}} * second_ramp + window
    tran {{step}} $&tstop 0 {{tmax}}

{{measure}}

    * A bisection step moves the bracket; no other run reads it
    if run gt 0
      if pass
        let const.good = try
      else
        let const.bad = try
      end
    end
    let const.run = run + 1
    destroy all
  end
  let const.point = point + 1
end
.endc
.end
