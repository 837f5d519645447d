* Bacwin input network in a 2 kV human-body discharge into RFIN, schematic at tt
.include models.spice
.include ../../cells/bacwin.spice
.param vdd=0

* Unpowered macro. The supply pins are tied to VSS, standing for the chip's
* supply clamp, so the pair's diodes and Lsh share the pulse.
VDD vdd 0 0
X1 rfin rfout ibias 0 0 0 vdd 0 bacwin
CPAD rfin 0 80f
RMIX rfout 0 2k
CMIX rfout 0 100f

* discharge network: 100 pF, 1.5 kohm, 7.5 uH
CHBM hbm 0 100p ic={vzap}
LHBM hbm hbm_l 7.5u
RHBM hbm_l zap 1.5k
VSENSE zap rfin 0

.param vzap=2000
.control
set wr_singlescale
foreach polarity 2000 -2000
  alterparam vzap = $polarity
  reset
  tran 0.1n 400n uic
  let i_pad = i(vsense)
  let i_lsh = i(l.x1.xlsh.l1)
  let i_lg = i(l.x1.xlg.l1)
  let pad_max = vecmax(v(rfin))
  let pad_min = vecmin(v(rfin))
  let pad_peak_a = vecmax(abs(i_pad))
  let lsh_peak_a = vecmax(abs(i_lsh))
  let lg_peak_a = vecmax(abs(i_lg))
  echo "zap_v = $polarity"
  echo "pad_peak_a = $&pad_peak_a"
  echo "lsh_peak_a = $&lsh_peak_a"
  echo "lg_peak_a = $&lg_peak_a"
  echo "pad_max_v = $&pad_max"
  echo "pad_min_v = $&pad_min"
  destroy all
end
.endc
.end
