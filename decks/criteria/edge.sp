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

    let pass = (abs(tail - limit_rail) le limit_band) * (delay le limit_push_out * reference)

    * Values under their printed names, in the transient's plot
    let p{$&point}_{$label}_{{quantity}} = try
    let p{$&point}_{$label}_initial = initial
    let p{$&point}_{$label}_final = tail
    let p{$&point}_{$label}_delay = delay
    let p{$&point}_{$label}_pass = pass
    foreach field {{quantity}} initial final delay pass
      echo -n "value: "
      print p{$&point}_{$label}_$field
    end
