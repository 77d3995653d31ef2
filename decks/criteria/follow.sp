* ---------------------------------------------------------------------------
* follow.sp   output pulse reaches the far rail and returns
* ---------------------------------------------------------------------------
    meas tran initial find v({{output}}) at=$&base
    let tail = v({{output}})[length(time) - 1]

    * A pulse counts once it has crossed to the far side and is back at
    * the end; otherwise the delay runs to the stop time, so that no
    * measurement can fail
    let beyond = vecmax((v({{output}}) {{away}} {{level}}) * (time ge base))
    let crossed = beyond * (tail {{toward}} {{level}})
    if crossed gt 0
      meas tran arrival when v({{output}})={{level}} {{direction}}=last from=$&base
    else
      let arrival = tstop
    end
    let delay = arrival - tref
    if run lt 0
      let const.reference = delay
    end

    * Swing away from the old rail
    let peak = vecmax(abs(v({{output}}) - {{old_rail}}) * (time ge base))

    let pass = (abs(tail - limit_rail) le limit_band) * (delay le limit_push_out * reference) * (peak ge limit_peak)

    * Values under their printed names, in the transient's plot
    let p{$&point}_{$label}_{{quantity}} = try
    let p{$&point}_{$label}_initial = initial
    let p{$&point}_{$label}_final = tail
    let p{$&point}_{$label}_delay = delay
    let p{$&point}_{$label}_peak = peak
    let p{$&point}_{$label}_pass = pass
    foreach field {{quantity}} initial final delay peak pass
      echo -n "value: "
      print p{$&point}_{$label}_$field
    end
