* Input 1 dB compression search at 4 GHz, shared by the compression decks
.control
save v(rfout) v(emf)
let w = 2*3.14159265*4e9

* The small-signal gain comes from -40 dBm. Steps of 4 dB from p_start find
* the first power that compresses by more than 1 dB, and halving that bracket
* twice leaves 1 dB between the two points that are interpolated.
let p_run = vector(16)*0
let gain_run = vector(16)*0
let runs = 0
let p_dbm = -40
let stage = 0
let found = 0
let target = 0
let p_low = -40
let gain_low = 0
let p_high = 0
let gain_high = 0
while runs < 16
  * EMF peak for the available power P from 50 ohm: sqrt(8*50*P)
  let amp = sqrt(8*50*1e-3*10^(p_dbm/10))
  alterparam emf_amp = $&amp
  reset
  tran 5p 15n 0 10p
  let out_sin = v(rfout)*sin(w*time)
  let out_cos = v(rfout)*cos(w*time)
  meas tran out_s integ out_sin from=5n to=15n
  meas tran out_c integ out_cos from=5n to=15n
  let gain_tmp = 20*log10(sqrt(out_s^2 + out_c^2)/(amp*5e-9))
  set gain_str = $&gain_tmp
  destroy $curplot
  setplot const
  let gain = $gain_str
  let p_run[runs] = p_dbm
  let gain_run[runs] = gain
  let runs = runs + 1

  if stage = 0
    let target = gain - 1
    let gain_low = gain
    let stage = 1
    let p_dbm = p_start
  else
    if stage = 1
      if gain < target
        let p_high = p_dbm
        let gain_high = gain
        let found = 1
        let stage = 2
        let p_dbm = (p_low + p_high)/2
      else
        let p_low = p_dbm
        let gain_low = gain
        if p_dbm >= p_last
          break
        end
        let p_dbm = p_dbm + 4
      end
    else
      if gain < target
        let p_high = p_dbm
        let gain_high = gain
      else
        let p_low = p_dbm
        let gain_low = gain
      end
      if p_high - p_low < 1.1
        break
      end
      let p_dbm = (p_low + p_high)/2
    end
  end
end
* the search's points for the datasheet
* A let of a name that const holds writes into const, so the new plot takes
* its vectors straight from the run lists.
setplot new
let power_dbm = p_run[0,runs-1]
setscale power_dbm
let gain_db = gain_run[0,runs-1]
print power_dbm gain_db
set wr_singlescale
set wr_vecnames
wrdata compression_points.txt gain_db
setplot const

let gain_ss = gain_run[0]
echo "gain_small_signal_db = $&gain_ss"
echo "compression_runs = $&runs"
if found > 0
  let ip1db = p_low + (gain_low - target)/(gain_low - gain_high)*(p_high - p_low)
  echo "ip1db_dbm = $&ip1db"
else
  echo "no 1 dB compression up to p_last"
end
.endc
