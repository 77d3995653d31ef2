sunode constraint: {{title}}
* ---------------------------------------------------------------------------
* constraint.sp   offset bisection over one constraint table
* ---------------------------------------------------------------------------
{{header}}
{{params}}
{{stimulus}}
Cload {{output}} 0 {cload}
.save v({{output}})

.control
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

* Loop state lives in the const plot, which destroy all keeps
let rrel = 0
let rcon = 0
let tclk = 0
let tcon = 0
let tref = 0
let tstop = 0
let good = 0
let bad = 0
let try = 0
let reference = 0
let run = 0
let point = 0

while point lt {{points}}
  let const.rrel = related_ramps[point]
  let const.rcon = constrained_ramps[point]
  let const.tclk = related_times[point]
  alterparam rrel = $&rrel
  alterparam rcon = $&rcon
  alterparam tclk = $&tclk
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
{{timing}}
    tran {{step}} $&tstop 0 {{tmax}}

{{measure}}

{{report}}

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
