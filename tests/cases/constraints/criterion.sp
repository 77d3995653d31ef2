sunode criterion check: {{title}}
* ---------------------------------------------------------------------------
* criterion.sp   one criterion snippet on a drawn output waveform
* ---------------------------------------------------------------------------
VQ Q 0 PWL({{waveform}})

.control
set numdgt=17
setplot const
let base = {{base}}
let tref = {{tref}}
let tstop = {{tstop}}
let run = 1
let reference = {{reference}}
let try = {{try}}
let point = 0
set label = step_1
{{limits}}
tran 1e-12 $&tstop 0 5e-12

{{measure}}
.endc
.end
