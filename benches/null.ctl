* One DC source per knob, moved until a differential node voltage reaches its target
* Set before: nullindex ( 1 2 ... ), nullsources, nullspans (the search stays within +-span),
* nullplus, nullminus, nulltargets, all lists.
* The knob is found on a DC sweep from zero, up to +span and, if the error keeps its sign there,
* down to -span. Each direction first sweeps a quarter of the span, and the whole span only if the
* error keeps its sign there, because most crossings lie near zero and the sweep points are most of
* a search's time. The two sweep points around the first sign change bracket the crossing, and up to
* twelve operating points close in on it by false position, halving the kept end's error each time
* so that a railed end does not stall the search. With an open-loop gain of 60 to 80 dB a sweep
* step moves the node by tens of millivolts to volts, so one interpolation is not enough.
* Sweep points start from their neighbours' solutions. Only zero and the points near the crossing
* are fresh operating points, because fresh ones off zero did not always converge under mismatch.
* ngspice's meas skips a crossing in the first interval of a sweep, so the crossing is found from
* the error's signs instead, as the first point whose sign differs from the start's: a steered OTA
* can give the error a second crossing further out. A failed search clears nulled for the rest of the run.
* Every analysis starts a new plot, so the search state lives in shell variables.
* With nullfine set, a second sweep of 64 steps across the bracket narrows it before the false
* position, because a stiff state (an OTA steered by a forced current) needs a slow start for
* every fresh operating point and a sweep does not.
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

  alter $source dc = 0
  set found = 0
  set bracketed = 0

  * sweeps from zero, up first, then down; the error's first sign change is the crossing
  foreach sign 1 -1
    if $found = 0
      let step = $sign * $span / 256
      set step = "$&step"
      foreach steps 64 256
        if $found = 0
          let far = $steps * $step
          set far = "$&far"
          dc $source 0 $far $step
          let error = v($plus) - v($minus) - $target
          if abs(error[0]) lt 1e-5
            set found = 1
          end
          if $found = 0
            if vecmin(error) le 0
              if vecmax(error) ge 0
                let flipped = (error * error[0]) le 0
                let after = vecmin(vector(length(error)) + length(error) * (1 - flipped))
                set after = "$&after"
                let before = $after - 1
                set before = "$&before"
                let lowset = $before * $step
                let lowerr = error[$before]
                let highset = $after * $step
                let higherr = error[$after]
                let crossing = ($before + error[$before] / (error[$before] - error[$after])) * $step
                set lowset = "$&lowset"
                set lowerr = "$&lowerr"
                set highset = "$&highset"
                set higherr = "$&higherr"
                set setting = "$&crossing"
                set found = 1
                set bracketed = 1
              end
            end
          end
        end
      end
    end
  end

  if $found = 0
    echo "error: $plus - $minus keeps its sign with $source over +-$span"
    set nulled = 0
  end

  * finer sweep across the bracket
  if $?nullfine
    if $bracketed = 1
      let fine = ($highset - $lowset) / 64
      set fine = "$&fine"
      dc $source $lowset $highset $fine
      let error = v($plus) - v($minus) - $target
      let flipped = (error * error[0]) le 0
      let after = vecmin(vector(length(error)) + length(error) * (1 - flipped))
      if after lt length(error)
        if after gt 0
          set after = "$&after"
          let before = $after - 1
          set before = "$&before"
          let highset = $lowset + $after * $fine
          let lowset = $lowset + $before * $fine
          let lowerr = error[$before]
          let higherr = error[$after]
          let crossing = $&lowset + lowerr / (lowerr - higherr) * $fine
          set lowset = "$&lowset"
          set highset = "$&highset"
          set lowerr = "$&lowerr"
          set higherr = "$&higherr"
          set setting = "$&crossing"
        end
      end
    end
  end

  * false position inside the bracket
  alter $source dc = $setting
  op
  if $bracketed = 1
    repeat 12
      let error = v($plus) - v($minus) - $target
      if abs(error) gt 1e-4
        if error * $lowerr gt 0
          set lowset = "$setting"
          set lowerr = "$&error"
          let halved = $higherr / 2
          set higherr = "$&halved"
        else
          set highset = "$setting"
          set higherr = "$&error"
          let halved = $lowerr / 2
          set lowerr = "$&halved"
        end
        let guess = ($lowset * $higherr - $highset * $lowerr) / ($higherr - $lowerr)
        set setting = "$&guess"
        alter $source dc = $setting
        op
      end
    end
  end
  let error = v($plus) - v($minus) - $target

  if abs(error) > 0.005
    echo "error: $plus - $minus stays $&error V off its target with $source within +-$span"
    set nulled = 0
  end
  echo "null: $source = $setting"
end
.endc
