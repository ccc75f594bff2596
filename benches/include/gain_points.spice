* Open-loop gain across the output range
* Leaves the gain at each output point in the vector gains, in the const plot.
.control
set num_threads=1
let gains = vector(9)
let index = 0
foreach target -1.1 -1.0 -0.5 -0.25 0 0.25 0.5 1.0 1.1
  alter vtarget dc = $target
  op
  if abs(v(outp)-v(outn)-$target) > 1e-3
    echo "error = servo missed the output point $target"
    quit 1
  end

  * Gain at 1 Hz
  ac lin 1 1 1
  let gain = db(v(outp)-v(outn))
  let gains[index] = gain
  echo "output $target V: gain $&gain dB"
  let index = index + 1
  setplot const
end

* Least gain
let gain_least = vecmin(gains)
echo "dc_gain_min_db = $&gain_least"
.endc
