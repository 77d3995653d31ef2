* ---------------------------------------------------------------------------
* edge.sp   output edge within the push-out
* ---------------------------------------------------------------------------
    meas tran initial find v({{output}}) at=$&base
    let tail = v({{output}})[length(time) - 1]

    * Delay to the last crossing towards the final rail, or to the stop
    * time when the output never crossed, so that no measurement can fail
    let crossed = vecmax((v({{output}}) {{toward}} {{level}}) * (time ge base))
    if crossed gt 0
      meas tran arrival when v({{output}})={{level}} {{direction}}=last from=$&base
    else
      let arrival = tstop
    end
    let delay = arrival - tref
    if run lt 0
      let const.reference = delay
    end

    let pass = (abs(tail - {{rail}}) le {{band}}) * (delay le {{push_out}} * reference)
    echo "value: p{$&point}_{$label}_{{quantity}} = $&try"
    echo "value: p{$&point}_{$label}_initial = $&initial"
    echo "value: p{$&point}_{$label}_final = $&tail"
    echo "value: p{$&point}_{$label}_delay = $&delay"
    echo "value: p{$&point}_{$label}_pass = $&pass"
