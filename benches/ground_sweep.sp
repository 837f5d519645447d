Bacwin ground sweep: Rollett K and delta against the inductance of the macro's VSS return, port 2 on the macro's VSS and on the bench ground
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* port 1 replaces the source, so the fixture's EMF branch is left open
.param r_source=1e12

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* port 2 through a DC block, its reference switched between the macro's VSS and the bench ground
RP2 rfout p2c 1m
CP2 p2c p2 1u
VP2 p2 p2ref dc 0 ac 1 portnum 2 z0 50
RREF_VSS p2ref vss 1m
RREF_BENCH p2ref 0 1e12

.control
set wr_singlescale
set wr_vecnames

foreach reference vss bench
  strcmp other $reference vss
  if $other = 0
    alter RREF_VSS = 1m
    alter RREF_BENCH = 1e12
  else
    alter RREF_VSS = 1e12
    alter RREF_BENCH = 1m
  end

  * log and linear grids, as in the stability bench
  foreach picohenry 50 100 150 200 250 300 400 500 700 1000
    let inductance = $picohenry*1e-12
    alter LGROUND = $&inductance

    sp dec 100 0.1e9 20e9
    let delta = s_1_1*s_2_2 - s_1_2*s_2_1
    let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
    let k_min_log = vecmin(k)
    let delta_max_log = vecmax(mag(delta))
    set k_min_log_str = $&k_min_log
    set delta_max_log_str = $&delta_max_log
    destroy all

    sp lin 400 0.1e9 20e9
    let delta = s_1_1*s_2_2 - s_1_2*s_2_1
    let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
    let k_min = vecmin(k)
    let delta_max = vecmax(mag(delta))
    if $k_min_log_str < k_min
      let k_min = $k_min_log_str
    end
    if $delta_max_log_str > delta_max
      let delta_max = $delta_max_log_str
    end
    echo "k_min_{$reference}_{$picohenry}ph = $&k_min"
    echo "delta_max_{$reference}_{$picohenry}ph = $&delta_max"
    destroy all
  end

  * curves at 0.3 nH to 40 GHz for the datasheet
  alter LGROUND = 0.3n
  sp dec 200 0.1e9 40e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let delta_mag = mag(delta)
  let k_min_wide = vecmin(k)
  echo "k_min_40ghz_{$reference}_300ph = $&k_min_wide"
  wrdata ground_curve_{$reference}.txt k delta_mag
  destroy all
end
.endc
.end
