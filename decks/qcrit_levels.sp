* ---------------------------------------------------------------------------
* qcrit_levels.sp   storage net and output levels around one pulse
* ---------------------------------------------------------------------------
      meas tran net_before find v({{net}}) at=$&tpulse
      meas tran output_before find v({{output}}) at=$&tpulse
      meas tran net_after find v({{net}}) at=$&tsample
      meas tran output_after find v({{output}}) at=$&tsample
      meas tran temperature_now find v(qcrit_temper) at=$&tpulse
      let {{prefix}}_net_before = net_before
      let {{prefix}}_output_before = output_before
      let {{prefix}}_net_after = net_after
      let {{prefix}}_output_after = output_after
      let {{prefix}}_temperature = temperature_now
      foreach field net_before output_before net_after output_after temperature
        echo -n "value: "
        print {{prefix}}_$field
      end
