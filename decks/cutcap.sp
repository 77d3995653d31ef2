sunode cut capacitance: {{title}}
* ---------------------------------------------------------------------------
* cutcap.sp   gate and diffusion capacitance of one device
* ---------------------------------------------------------------------------
.lib {{models}} {{section}}
.temp {{temp}}
.options reltol=1e-6 trtol=1
{{params}}
Vrail rail 0 {rail}

* Gate against a drain that swings the other way, as at an inverter
Vgate gate 0 PWL(0 0 {trise} 0 {trise+tramp} {vdd} {tfall} {vdd} {tfall+tramp} 0)
Vmiller miller 0 PWL(0 {vdd} {trise} {vdd} {trise+tramp} 0 {tfall} 0 {tfall+tramp} {vdd})
Xgate miller gate rail rail {{model}} {{geometry}}

* Drain with the gate held off
Vdiffusion diffusion 0 PWL(0 0 {trise} 0 {trise+tramp} {vdd} {tfall} {vdd} {tfall+tramp} 0)
Voff off 0 {off}
Xdiffusion diffusion off rail rail {{model}} {{geometry}}

.control
set numdgt=17
save i(Vgate) i(Vdiffusion)
tran {{step}} {{end}} 0 {{tmax}}

* A source's current is positive into its plus node, so the charge that
* the rising edge draws from the source is the negated integral.
meas tran gate_rise integ i(Vgate) from={{rise_from}} to={{rise_to}}
meas tran gate_fall integ i(Vgate) from={{fall_from}} to={{fall_to}}
meas tran diffusion_rise integ i(Vdiffusion) from={{rise_from}} to={{rise_to}}
meas tran diffusion_fall integ i(Vdiffusion) from={{fall_from}} to={{fall_to}}
let gate_rise_charge = -gate_rise
let gate_fall_charge = gate_fall
let diffusion_rise_charge = -diffusion_rise
let diffusion_fall_charge = diffusion_fall
foreach field gate_rise_charge gate_fall_charge diffusion_rise_charge diffusion_fall_charge
  echo -n "value: "
  print $field
end
.endc
.end
