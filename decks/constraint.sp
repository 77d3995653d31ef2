sunode constraint: {{title}}
* ---------------------------------------------------------------------------
* constraint.sp   offset runs over one constraint table
* ---------------------------------------------------------------------------
* The pass criterion of each run reads base, tref, tstop, run,
* reference, try, point, label and the limit vectors, and defines pass
* with the values that it prints. run is -1 for the long end, whose delay
* becomes reference, and counts up to the point's last run after that;
* the tries block picks each run's offset and label.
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
{{ends}}
compose last_runs values {{last_runs}} 0
let base = {{base}}
let window = {{window}}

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
let last_run = 0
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
  let const.last_run = last_runs[point]
  let const.reference = 0

  let const.run = -1
  while run le last_run
{{tries}}
    alterparam offset = $&try
    reset

    * Stop after the later ramp and the output window
    let const.constrained_time = related_time {{sign}} try
    let const.tref = {{reference}}
    let const.tstop = window + ((related_time + related_ramp) + (constrained_time + constrained_ramp) + abs((related_time + related_ramp) - (constrained_time + constrained_ramp))) / 2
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
