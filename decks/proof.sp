sunode arc proof: {{title}}
* ---------------------------------------------------------------------------
* proof.sp   one proof run of an arc
* ---------------------------------------------------------------------------
{{header}}
{{params}}
{{stimulus}}
Cload {{output}} 0 {cload}

.control
set numdgt=17
save v({{output}})
* The analysis runs 1 ps past the stop time, so that a level can be read at it.
tran {{step}} {{end}} 0 {{tmax}}
meas tran before find v({{output}}) at={{before}}
meas tran after find v({{output}}) at={{stop}}
meas tran lowest min v({{output}}) from={{before}} to={{stop}}
meas tran highest max v({{output}}) from={{before}} to={{stop}}
foreach field before after lowest highest
  echo -n "value: "
  print $field
end
.endc
.end
