sunode cut capacitance twin: {{title}}
* ---------------------------------------------------------------------------
* delay.sp   inverter delay into a cut-away or capacitive load
* ---------------------------------------------------------------------------
{{header}}
{{load}}
{{params}}
VA A 0 PWL(0 0 {trise} 0 {trise+tslew} {vdd} {tfall} {vdd} {tfall+tslew} 0)

.control
set numdgt=17
save v(A) v(Y)
tran {{step}} {{end}} 0 {{tmax}}
meas tran fall_delay trig v(A) val={{half}} rise=1 targ v(Y) val={{half}} fall=1
meas tran rise_delay trig v(A) val={{half}} fall=1 targ v(Y) val={{half}} rise=1
foreach field fall_delay rise_delay
  echo -n "value: "
  print $field
end
.endc
.end
