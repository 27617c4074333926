* Trim search of the LO-only and pulse benches, which include it inside their .control sections
* The state lives in shell variables, because every tran opens a new plot. The search knows its own readings
* and two figures of the design only: the fine steps that make one coarse step, and 250 mV, the end value
* up to which the cell reads linearly.
set code = 512
set phase = 0
set windows = 0
set linear_known = 0
set linear_coarse = 0
set linear_end = 0
set fine_known = 0
set fine_before = 0
set end_before = 0
set fine_slope = 0
set first_slope = 0
set best = 1e9
set left_coarse = -1
repeat 10
  alterparam code = $code
  reset
  tran 10p 6.5n
  meas tran window_outp find v(outp) at=6.25n
  meas tran window_outn find v(outn) at=6.25n
  let end = (window_outp - window_outn)*1000
  let cm = (window_outp + window_outn)/2
  let now = $code
  let c = floor(now/64)
  let f = now - 64*c
  let ratio = v(fine_per_coarse)[0]
  let toward = (end lt 0) - (end gt 0)
  let count = $windows + 1
  set windows = "$&count"
  if count eq 1
    set untrimmed = "$&end"
  end

  * Keep the code that read nearest zero
  if abs(end) lt $best
    let nearest = abs(end)
    set best = "$&nearest"
    set final_code = "$&now"
    set final_end = "$&end"
    set final_cm = "$&cm"
  end

  let next_c = c
  let next_f = f
  if $phase eq 0
    * Coarse bits: read the middle, then step two coarse codes toward zero until two windows inside the
    * linear range give the coarse slope. A saturated window gives only the sign.
    let linear = abs(end) le 250
    let sloped = 0
    if linear & ($linear_known eq 1) & (c ne $linear_coarse)
      let coarse_slope = (end - $linear_end)/(c - $linear_coarse)
      let sloped = coarse_slope gt 0
    end
    if sloped
      * Place the zero in the fine range of the nearest coarse code, as near mid-range as the coarse
      * steps allow
      let fine_slope = coarse_slope/ratio
      if abs(end) le 0.6*fine_slope
        break
      end
      let place = c + (f - end/fine_slope)/ratio
      let next_c = floor(place - 32/ratio + 0.5)
      if next_c lt 0
        let next_c = 0
      end
      if next_c gt 15
        let next_c = 15
      end
      let next_f = floor((place - next_c)*ratio + 0.5)
      if next_f lt 0
        let next_f = 0
      end
      if next_f gt 63
        let next_f = 63
      end

      * Stop where the zero lies past the end of the code range that this window already reads
      if (next_c eq c) & (next_f eq f)
        break
      end
      set fine_slope = "$&fine_slope"
      set first_slope = "$&fine_slope"
      set phase = 1
      if next_c eq c
        set fine_known = 1
        set fine_before = "$&f"
        set end_before = "$&end"
      end
    else
      if linear
        set linear_known = 1
        set linear_coarse = "$&c"
        set linear_end = "$&end"
      end
      let next_c = c + 2*toward
      if next_c lt 0
        let next_c = 0
      end
      if next_c gt 15
        let next_c = 15
      end

      * At the end of the coarse range, take the fine code to its end too, and stop there
      if next_c eq c
        let next_f = 63*(toward gt 0)
        if next_f eq f
          break
        end
      end
    end
  else
    * Fine bits with the coarse code held: stop within 0.6 of a fine step, or where two neighbouring
    * codes read on either side of zero, because a fine step can be larger than the mean one
    let fine_slope = $fine_slope
    let first_slope = $first_slope
    if abs(end) le 0.6*fine_slope
      break
    end
    if ($fine_known eq 1) & (abs(f - $fine_before) eq 1) & (end*$end_before le 0)
      break
    end

    * Take the secant of the last two fine windows where they lie at least 8 codes apart and agree with
    * the coarse slope within a factor of 2
    if ($fine_known eq 1) & (abs(f - $fine_before) ge 8)
      let secant = (end - $end_before)/(f - $fine_before)
      if (secant ge 0.5*first_slope) & (secant le 2*first_slope)
        let fine_slope = secant
        set fine_slope = "$&secant"
      end
    end
    set fine_known = 1
    set fine_before = "$&f"
    set end_before = "$&end"
    let next_f = f - floor(end/fine_slope + 0.5)
    if next_f eq f
      let next_f = f + toward
    end

    * Past the end of the fine range, step the coarse code by one toward zero and resume at mid-range,
    * because the fine search never crosses a coarse carry. Where that would return to the coarse code that
    * the search has just left the same way, the zero lies in a gap at the carry between them, and the
    * search stops.
    let outside = (next_f lt 0) | (next_f gt 63)
    if outside & (((next_f lt 0) & (f eq 0)) | ((next_f gt 63) & (f eq 63)))
      let next_c = c + toward
      let next_f = 32
      set fine_known = 0
      if (next_c lt 0) | (next_c gt 15) | (next_c eq $left_coarse)
        break
      end
      set left_coarse = "$&c"
    end
    if next_f lt 0
      let next_f = 0
    end
    if next_f gt 63
      let next_f = 63
    end
  end
  let next = 64*next_c + next_f
  set code = "$&next"
  destroy all
end
