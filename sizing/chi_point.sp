* One point of the chi sweep: the whole circuit with the input network given by
* lg_tune, ls_tune and lsh_tune. sizing/chi_sweep.py puts the corner, the cells
* and these parameters ahead of this text and reads the files that it writes.
.csparam with_noise={noise_on}
X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin lg={lg_tune} ls={ls_tune} lsh={lsh_tune}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac lin 33 3.2e9 4.8e9
let s11_db = db(2*v(rfin)/v(emf) - 1)
let gain_db = db(v(rfout)/v(emf))
wrdata point_ac.txt s11_db gain_db

* the source, pad and core side of Lg, from which the sweep retunes Lg and Lsh
let emf_re = real(v(emf))
let emf_im = imag(v(emf))
let rfin_re = real(v(rfin))
let rfin_im = imag(v(rfin))
let in_re = real(v(x1.in))
let in_im = imag(v(x1.in))
wrdata point_nodes.txt emf_re emf_im rfin_re rfin_im in_re in_im

if with_noise > 0
  noise v(rfout) VEMF lin 33 3.2e9 4.8e9
  setplot noise1
  let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  wrdata point_noise.txt nf_db
end
.endc
.end
