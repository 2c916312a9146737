Slitau XOR pulse gate bench
.csparam supply={vdd}
.option reltol=1e-4

Vdd vdd 0 {vdd}

* inputs through the output resistance of their drivers
Va as 0 pulse(0 {vdd} 10n 5n 5n 100n 1u)
Ra as a 500
Vb bs 0 pulse(0 {vdd} 12n 1n 1n 100n 1u)
Rb bs b 500

* gate loaded by a kit buffer and its wire
Xgate a b y vdd 0 slitau_xor
.include $ROOT/analog/slitau_xor.spice
Xnext ybuf y vdd 0 sg13g2_buf_1
Cwire y 0 5f

.control
save a b y
set skew_ab = 0
set skew_ba = 0
set delay = 0
set cases = ( )

* a with an excitation edge (5 ns ramp) or a comparator edge (1 ns), b always with a comparator edge
* Order 1 has a rising first, order 2 has b rising first, and both fall together at 400 ns.
foreach edge 5n 1n
  foreach order 1 2
    foreach separation 2n 20n 300n
      let rise_a = $edge
      let rise_b = 1n
      let tfall = 400n
      if $order = 1
        let start_a = 10n
        let start_b = 10n + $separation + rise_a/2 - rise_b/2
      else
        let start_b = 10n
        let start_a = 10n + $separation + rise_b/2 - rise_a/2
      end
      let high_a = tfall - start_a - 1.5*rise_a
      let high_b = tfall - start_b - 1.5*rise_b
      alter @va[pulse] = [ 0 $&supply $&start_a $&rise_a $&rise_a $&high_a 1u ]
      alter @vb[pulse] = [ 0 $&supply $&start_b $&rise_b $&rise_b $&high_b 1u ]
      tran 0.1n 450n
      let half = supply/2
      meas tran ta when v(a)=half rise=1
      meas tran tb when v(b)=half rise=1
      meas tran ty_rise when v(y)=half rise=1
      meas tran ty_fall when v(y)=half fall=1
      let first = ta
      let second = tb
      if tb < ta
        let first = tb
        let second = ta
      end
      let skew = (ty_fall - ty_rise) - (second - first)
      let delay_rise = ty_rise - first
      let delay_fall = ty_fall - second
      echo "edge $edge order $order separation $separation: skew $&skew, delays $&delay_rise $&delay_fall"
      set cases = ( $cases $&skew )
      if $order = 1
        if abs(skew) > abs($skew_ab)
          set skew_ab = "$&skew"
        end
      else
        if abs(skew) > abs($skew_ba)
          set skew_ba = "$&skew"
        end
      end
      if delay_rise > $delay
        set delay = "$&delay_rise"
      end
      if delay_fall > $delay
        set delay = "$&delay_fall"
      end
    end
  end
end

* A case whose measures failed leaves no entry in the list. Its figures are then left blank.
if $#cases = 12
  let delay_ns = $delay*1e9
  let skew_ab_ns = $skew_ab*1e9
  let skew_ba_ns = $skew_ba*1e9
  set delay_ns = "$&delay_ns"
  set skew_ab_ns = "$&skew_ab_ns"
  set skew_ba_ns = "$&skew_ba_ns"
else
  echo "only $#cases of 12 cases measured"
end
echo "delay_ns = $delay_ns"
echo "skew_ab_ns = $skew_ab_ns"
echo "skew_ba_ns = $skew_ba_ns"
.endc
.end
