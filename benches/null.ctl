* One DC source per knob, moved until a differential node voltage reaches its target
* Set before: nullindex ( 1 2 ... ), nullsources, nullspans (the search stays within +-span),
* nullplus, nullminus, nulltargets, all lists.
* The knob is found on a DC sweep from zero, up to +span and, if the error keeps its sign there,
* down to -span. The crossing is interpolated between its two sweep points and refined once by the
* sweep's slope, and an operating point checks it. Sweep points start from their neighbours'
* solutions, so the search costs a few seconds where a bisection on fresh operating points cost
* about a minute. Only zero and the points near the crossing are fresh operating points, because
* fresh ones off zero did not always converge under mismatch.
* ngspice's meas skips a crossing in the first interval of a sweep, so the crossing is found from
* the error's signs instead. A failed search clears nulled for the rest of the run.
* Every analysis starts a new plot, so the search state lives in shell variables.
.control
if $?nulled = 0
  set nulled = 1
end
foreach knob $nullindex
  set source = $nullsources[$knob]
  set span = $nullspans[$knob]
  set plus = $nullplus[$knob]
  set minus = $nullminus[$knob]
  set target = $nulltargets[$knob]
  set setting = 0

  * error at zero
  alter $source dc = 0
  op
  let error = v($plus) - v($minus) - $target
  set found = 0
  if abs(error) lt 1e-5
    set found = 1
  end

  * sweeps from zero, up first, then down; the error's first sign change is the crossing
  foreach sign 1 -1
    if $found = 0
      let far = $sign * $span
      let step = $sign * $span / 256
      set far = "$&far"
      set step = "$&step"
      dc $source 0 $far $step
      let error = v($plus) - v($minus) - $target
      if vecmin(error) le 0
        if vecmax(error) ge 0
          let flipped = (error * error[0]) le 0
          let after = length(error) * (1 - mean(flipped))
          set after = "$&after"
          let before = $after - 1
          set before = "$&before"
          let slope = (error[$after] - error[$before]) / $step
          let crossing = ($before + error[$before] / (error[$before] - error[$after])) * $step
          set slope = "$&slope"
          set setting = "$&crossing"
          set found = 1
        end
      end
    end
  end

  if $found = 0
    echo "error: $plus - $minus keeps its sign with $source over +-$span"
    set nulled = 0
  end

  * one step along the sweep's slope from the interpolated crossing
  alter $source dc = $setting
  op
  let error = v($plus) - v($minus) - $target
  if $?slope
    let refined = $setting - error / $slope
    set setting = "$&refined"
    unset slope
    alter $source dc = $setting
    op
    let error = v($plus) - v($minus) - $target
  end

  if abs(error) > 0.005
    echo "error: $plus - $minus stays $&error V off its target with $source within +-$span"
    set nulled = 0
  end
  echo "null: $source = $setting"
end
.endc
