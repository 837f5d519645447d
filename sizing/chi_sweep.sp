Bacwin chi sweep: Ls by the resonance factor, Lg re-tuned for the match at each point
* Run by make in build/sizing, where models.spice holds the tt models.
* Writes chi_noise.txt and chi_ac.txt, which sizing/pick_chi.py reads.
.include models.spice
.include ../cells/bacwin.spice
.include ../benches/fixture.spice
.include ../benches/controls_on.spice
.temp 27
.param vdd=1.8 lg_tune=4n ls_tune=0.4n

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd 0 bacwin lg={lg_tune} ls={ls_tune}

* The input resonates at f_res, above the band centre, where the gain is least.
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7
shell rm -f chi_noise.txt chi_ac.txt
let f_res = 4.1e9
let ls_list = vector(13)*0.05e-9 + 0.2e-9
let k = 0
while k < length(ls_list)
  let ls_now = ls_list[k]
  alterparam ls_tune = $&ls_now

  * Lg by secant search for Im(Zin) = 0 at f_res
  let lg_a = 2.0e-9
  let lg_b = 3.5e-9
  alterparam lg_tune = $&lg_a
  reset
  ac lin 1 $&const.f_res $&const.f_res
  let x_tmp = imag(50*v(rfin)/(v(emf)-v(rfin)))
  set x_str = $&x_tmp
  destroy $curplot
  setplot const
  let x_a = $x_str
  let step = 0
  while step < 8
    alterparam lg_tune = $&lg_b
    reset
    ac lin 1 $&const.f_res $&const.f_res
    let x_tmp = imag(50*v(rfin)/(v(emf)-v(rfin)))
    set x_str = $&x_tmp
    destroy $curplot
    setplot const
    let x_b = $x_str
    if abs(x_b) < 0.01
      break
    end
    let lg_c = lg_b - x_b*(lg_b-lg_a)/(x_b-x_a)
    let lg_a = lg_b
    let x_a = x_b
    let lg_b = lg_c
    let step = step + 1
  end
  alterparam lg_tune = $&lg_b
  reset

  op
  let cgs_tmp = abs(@m.x1.xcore.xm1.msky130_fd_pr__nfet_01v8[cgs]) + @m.x1.xcore.xm1.msky130_fd_pr__nfet_01v8[cgso]
  set cgs_str = $&cgs_tmp
  destroy $curplot
  setplot const
  let cgs = $cgs_str
  let chi_now = (2*pi*4e9)^2*ls_now*cgs
  set chi_str = $&chi_now
  set ls_str = $&ls_now
  set lg_str = $&lg_b

  noise v(rfout) VEMF lin 17 3.2e9 4.8e9
  setplot noise1
  let nf_db = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
  let chi = unitvec(17)*$chi_str
  let ls = unitvec(17)*$ls_str
  let lg = unitvec(17)*$lg_str
  wrdata chi_noise.txt chi ls lg nf_db
  ac lin 17 3.2e9 4.8e9
  let s11_db = db(2*v(rfin)/v(emf)-1)
  let gain_db = db(v(rfout)/v(emf))
  let chi = unitvec(17)*$chi_str
  wrdata chi_ac.txt chi s11_db gain_db
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
