* ---------------------------------------------------------------------------
* steady.sp   output keeps its level with no glitch
* ---------------------------------------------------------------------------
    meas tran initial find v({{output}}) at=$&base
    let tail = v({{output}})[length(time) - 1]
    let excursion = vecmax(abs(v({{output}}) - limit_rail) * (time ge base))

    let pass = (abs(tail - limit_rail) le limit_band) * (excursion le limit_glitch)

    * Values under their printed names, in the transient's plot
    let p{$&point}_{$label}_{{quantity}} = try
    let p{$&point}_{$label}_initial = initial
    let p{$&point}_{$label}_final = tail
    let p{$&point}_{$label}_excursion = excursion
    let p{$&point}_{$label}_pass = pass
    foreach field {{quantity}} initial final excursion pass
      echo -n "value: "
      print p{$&point}_{$label}_$field
    end
