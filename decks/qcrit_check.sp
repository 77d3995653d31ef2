sunode critical charge check: {{title}}
* ---------------------------------------------------------------------------
* qcrit_check.sp   full-netlist runs around found charges
* ---------------------------------------------------------------------------
{{params}}
{{header}}
{{stimulus}}
{{breakpoints}}
Vqcrit_return {{return}} 0 0
Bqcrit_temper qcrit_temper 0 V=temper

.control
set numdgt=17
save v({{net}}) v({{output}}) v(qcrit_temper) i(Vqcrit_return)
setplot const

* One entry a run. Each list ends in an unused 0, because ngspice cannot
* index a vector of length one.
compose temperatures values {{temperatures}} 0
compose phase_times values {{phase_times}} 0
compose charges values {{charges}} 0
let tpulse = {{tpulse}}
let tsample = {{tsample}}

* Loop state lives in the const plot, which destroy all keeps
let temperature = 0
let tphase = 0
let try = 0
let run = 0

while run lt {{runs}}
  let const.temperature = temperatures[run]
  let const.tphase = phase_times[run]
  let const.try = charges[run]
  alterparam tphase = $&tphase
  alterparam pulse_charge = $&try
  reset
  option temp = $&temperature
  tran {{step}} {{tstop}} 0 {{tmax}}

{{measure}}
  meas tran injected integ i(Vqcrit_return) from=0 to=$&tsample
  let r{$&run}_charge = try
  let r{$&run}_injected = injected
  foreach field charge injected
    echo -n "value: "
    print r{$&run}_$field
  end
  let const.run = run + 1
  destroy all
end
.endc
.end
