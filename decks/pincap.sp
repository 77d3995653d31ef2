sunode pin capacitance: {{title}}
* ---------------------------------------------------------------------------
* pincap.sp   pin capacitance from the driving charge
* ---------------------------------------------------------------------------
{{header}}
{{params}}
{{stimulus}}

.control
set numdgt=17
save i(V{{pin}}) v({{pin}})
tran {{step}} {{end}} 0 {{tmax}}

* A source's current is positive into its plus node, so the charge that
* the rising edge draws from the source is the negated integral.
meas tran rise_integral integ i(V{{pin}}) from={{rise_from}} to={{rise_to}}
meas tran fall_integral integ i(V{{pin}}) from={{fall_from}} to={{fall_to}}
meas tran rise_start find v({{pin}}) at={{rise_from}}
meas tran rise_end find v({{pin}}) at={{rise_to}}
meas tran fall_start find v({{pin}}) at={{fall_from}}
meas tran fall_end find v({{pin}}) at={{fall_to}}
let rise_charge = -rise_integral
let rise_swing = rise_end - rise_start
let fall_charge = fall_integral
let fall_swing = fall_start - fall_end
foreach field rise_charge rise_swing fall_charge fall_swing
  echo -n "value: "
  print $field
end
.endc
.end
