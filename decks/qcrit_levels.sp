* ---------------------------------------------------------------------------
* qcrit_levels.sp   storage net and output levels around one pulse
* ---------------------------------------------------------------------------
      meas tran net_before find v({{net}}) at=$&tpulse
      meas tran output_before find v({{output}}) at=$&tpulse
      meas tran net_after find v({{net}}) at=$&tsample
      meas tran output_after find v({{output}}) at=$&tsample
      meas tran temperature_now find v(qcrit_temper) at=$&tpulse
      echo "value: {{prefix}}_net_before = $&net_before"
      echo "value: {{prefix}}_output_before = $&output_before"
      echo "value: {{prefix}}_net_after = $&net_after"
      echo "value: {{prefix}}_output_after = $&output_after"
      echo "value: {{prefix}}_temperature = $&temperature_now"
