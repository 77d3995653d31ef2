* ---------------------------------------------------------------------------
* bisect.sp   runs of a search: long end, short end, bisection
* ---------------------------------------------------------------------------
    if run lt 0
      let const.try = long_ends[point]
      set label = long
    else
      if run eq 0
        let const.try = short_ends[point]
        set label = short
      else
        let const.try = (good + bad) / 2
        set label = step_{$&run}
      end
    end
