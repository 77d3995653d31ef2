sunode constraint: {{title}}
* ---------------------------------------------------------------------------
* constraint.sp   offset bisection over one constraint table
* ---------------------------------------------------------------------------
* The pass criterion of each run reads base, tref, tstop, run,
* reference, try, point, label and the limit vectors, and defines pass
* with the values that it prints. run is -1 for the long end, 0 for the
* short end and the step number after that; the long end's delay becomes
* reference.
{{header}}
{{params}}
{{stimulus}}
Cload {{output}} 0 {cload}
.save v({{output}})

.control
set numdgt=17
setplot const

* Table points. Each list ends in an unused 0, because ngspice cannot
* index a vector of length one.
compose related_ramps values {{related_ramps}} 0
compose constrained_ramps values {{constrained_ramps}} 0
compose related_times values {{related_times}} 0
compose long_ends values {{long_ends}} 0
compose short_ends values {{short_ends}} 0
let base = {{base}}
let window = {{window}}
let steps = {{steps}}

* Limits that every run's decision reads, printed once for the replay
{{limits}}

* Loop state lives in the const plot, which destroy all keeps
let related_ramp = 0
let constrained_ramp = 0
let related_time = 0
let constrained_time = 0
let tref = 0
let tstop = 0
let good = 0
let bad = 0
let try = 0
let reference = 0
let run = 0
let point = 0

while point lt {{points}}
  let const.related_ramp = related_ramps[point]
  let const.constrained_ramp = constrained_ramps[point]
  let const.related_time = related_times[point]
  alterparam related_ramp = $&related_ramp
  alterparam constrained_ramp = $&constrained_ramp
  alterparam related_time = $&related_time
  let const.good = long_ends[point]
  let const.bad = short_ends[point]
  let const.reference = 0

  * Long end, short end, then the bisection steps
  let const.run = -1
  while run le steps
    if run lt 0
      let const.try = good
      set label = long
    else
      if run eq 0
        let const.try = bad
        set label = short
      else
        let const.try = (good + bad) / 2
        set label = step_{$&run}
      end
    end
    alterparam offset = $&try
    reset

    * Stop after the later ramp and the output window
    let const.constrained_time = related_time {{sign}} try
    let const.tref = {{reference}}
    let const.tstop = window + ((related_time + related_ramp) + (constrained_time + constrained_ramp) + abs((related_time + related_ramp) - (constrained_time + constrained_ramp))) / 2
    tran {{step}} $&tstop 0 {{tmax}}

{{measure}}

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
