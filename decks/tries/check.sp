* ---------------------------------------------------------------------------
* check.sp   runs of a gate point: long end, above, below
* ---------------------------------------------------------------------------
* The run below the interpolated value is the point's short end.
    if run lt 0
      let const.try = long_ends[point]
      set label = long
    else
      if run eq 0
        let const.try = above_ends[point]
        set label = above
      else
        let const.try = short_ends[point]
        set label = below
      end
    end
