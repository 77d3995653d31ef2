sunode constraint spot check: {{title}}
* ---------------------------------------------------------------------------
* spot.sp   reference run, then fixed offsets at one table point
* ---------------------------------------------------------------------------
{{netlist}}

.control
setplot const
let base = {{base}}
let window = {{window}}
{{state}}
let point = {{point}}
{{point_params}}

* The first entry is the long end, which sets the reference delay
compose tries values {{tries}} 0
let run = -1
while run lt {{spots}}
  let const.try = tries[run + 1]
  if run lt 0
    set label = long
  else
    set label = spot_{$&run}
  end
  alterparam {{quantity}} = $&try
  reset
{{timing}}
  tran {{step}} $&tstop 0 {{tmax}}

{{measure}}

{{report}}

  let const.run = run + 1
  destroy all
end
.endc
.end
