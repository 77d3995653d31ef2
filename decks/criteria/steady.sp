* ---------------------------------------------------------------------------
* steady.sp   output keeps its level with no glitch
* ---------------------------------------------------------------------------
    meas tran initial find v({{output}}) at=$&base
    let tail = v({{output}})[length(time) - 1]
    let excursion = vecmax(abs(v({{output}}) - {{rail}}) * (time ge base))

    let pass = (abs(tail - {{rail}}) le {{band}}) * (excursion le {{glitch}})
    echo "value: p{$&point}_{$label}_{{quantity}} = $&try"
    echo "value: p{$&point}_{$label}_initial = $&initial"
    echo "value: p{$&point}_{$label}_final = $&tail"
    echo "value: p{$&point}_{$label}_excursion = $&excursion"
    echo "value: p{$&point}_{$label}_pass = $&pass"
