Bacwin ground paths: Rollett K with each block's VSS return on the inductive ground or on the bench ground, 0.3 nH
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* port 1 replaces the source, so the fixture's EMF branch is left open
.param r_source=1e12 l_ground=0.3n

* The parts of the bacwin subcircuit, placed here one by one because its single VSS
* pin joins every return. Instances and inductor values repeat cells/bacwin.spice and
* must follow it. Each block's VSS goes to a return node of its own.
XESD rfin vdd ret_esd bacwin_esd
XLSH rfin ret_lsh bacwin_inductor l=2.502n
XLG rfin in bacwin_inductor l=2.823n
XLS src ret_ls bacwin_inductor l=0.450n
XCORE in src out ld vbias vgate vcas step_on vdd ret_core bacwin_core
XLPK vdd ld bacwin_inductor l=5.5n
XBIAS ibias bias_on fast_charge clamp_n vbias vcas vfg vgate vdd ret_bias bacwin_bias
XFOL out rfout vfg vbias fast_charge vdd ret_follower bacwin_follower
XDPW rfout vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=37.985 perim=24.9
XDECAP vdd ret_decap bacwin_decap

* The fixture's mixer load sits on vss for good, so it is opened in the control
* section and this copy takes its place on a return of its own.
RMIXLOAD rfout ret_mixer 2k
CMIXLOAD rfout ret_mixer 100f

* return switches: to vss (the fixture's LGROUND to the bench ground), to the bench
* ground, or to a second bond of the same inductance
LBOND2 bond2 0 {l_ground}
RLS_VSS ret_ls vss 1m
RLS_BENCH ret_ls 0 1e12
RLS_BOND2 ret_ls bond2 1e12
RLSH_VSS ret_lsh vss 1m
RLSH_BENCH ret_lsh 0 1e12
RLSH_BOND2 ret_lsh bond2 1e12
RCORE_VSS ret_core vss 1m
RCORE_BENCH ret_core 0 1e12
RCORE_BOND2 ret_core bond2 1e12
RBIAS_VSS ret_bias vss 1m
RBIAS_BENCH ret_bias 0 1e12
RBIAS_BOND2 ret_bias bond2 1e12
RFOLLOWER_VSS ret_follower vss 1m
RFOLLOWER_BENCH ret_follower 0 1e12
RFOLLOWER_BOND2 ret_follower bond2 1e12
RDECAP_VSS ret_decap vss 1m
RDECAP_BENCH ret_decap 0 1e12
RDECAP_BOND2 ret_decap bond2 1e12
RESD_VSS ret_esd vss 1m
RESD_BENCH ret_esd 0 1e12
RESD_BOND2 ret_esd bond2 1e12
RMIXER_VSS ret_mixer vss 1m
RMIXER_BENCH ret_mixer 0 1e12
RMIXER_BOND2 ret_mixer bond2 1e12

VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* port 2 through a DC block, its reference switched between vss and the bench ground
RP2 rfout p2c 1m
CP2 p2c p2 1u
VP2 p2 p2ref dc 0 ac 1 portnum 2 z0 50
RREF_VSS p2ref vss 1m
RREF_BENCH p2ref 0 1e12

.control
alter RMIX = 1e12
alter CMIX = 0

* Configurations, one vector each. The first eight entries place the returns in the
* order of the loop below (0 bench ground, 1 vss, 2 second bond), then port 2's
* reference (0 bench ground, 1 vss) and the resistance added in the decoupling's return.
*                                      ls lsh core bias follower decap esd mixer port2 ohm
compose all_shared values               1  1   1    1    1        1     1   1     0     0
compose ls_alone values                 1  0   0    0    0        0     0   0     0     0
compose lsh_alone values                0  1   0    0    0        0     0   0     0     0
compose input_loop_alone values         1  1   0    0    0        0     0   0     0     0
compose core_alone values               0  0   1    0    0        0     0   0     0     0
compose bias_alone values               0  0   0    1    0        0     0   0     0     0
compose follower_alone values           0  0   0    0    1        0     0   0     0     0
compose decap_alone values              0  0   0    0    0        1     0   0     0     0
compose esd_alone values                0  0   0    0    0        0     1   0     0     0
compose mixer_alone values              0  0   0    0    0        0     0   1     0     0
compose core_and_decap values           0  0   1    0    0        1     0   0     0     0
compose all_shared_port2_vss values     1  1   1    1    1        1     1   1     1     0
compose decap_own_bond values           1  1   1    1    1        2     1   1     0     0
compose output_own_bond values          1  1   1    1    2        1     1   2     0     0
compose decap_plus_3p2ohm values        1  1   1    1    1        1     1   1     0     3.2
compose decap_on_bench_ground values    1  1   1    1    1        0     1   1     0     0

foreach configuration all_shared ls_alone lsh_alone input_loop_alone core_alone bias_alone follower_alone decap_alone esd_alone mixer_alone core_and_decap all_shared_port2_vss decap_own_bond output_own_bond decap_plus_3p2ohm decap_on_bench_ground
  let place = $configuration
  let index = 0
  foreach return ls lsh core bias follower decap esd mixer
    alter r{$return}_vss = 1e12
    alter r{$return}_bench = 1e12
    alter r{$return}_bond2 = 1e12
    if place[index] = 1
      alter r{$return}_vss = 1m
    end
    if place[index] = 0
      alter r{$return}_bench = 1m
    end
    if place[index] = 2
      alter r{$return}_bond2 = 1m
    end
    let index = index + 1
  end
  if place[8] = 1
    alter RREF_VSS = 1m
    alter RREF_BENCH = 1e12
  else
    alter RREF_VSS = 1e12
    alter RREF_BENCH = 1m
  end
  if place[9] > 0
    let decap_ohm = place[9]
    alter RDECAP_VSS = $&decap_ohm
  end

  * log and linear grids, as in the stability bench, and where K is least
  sp dec 100 0.1e9 20e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let k_min_log = vecmin(k)
  let f_min_log = vecmax((k le k_min_log)*real(frequency))
  let delta_max_log = vecmax(mag(delta))
  set k_min_log_str = $&k_min_log
  set f_min_log_str = $&f_min_log
  set delta_max_log_str = $&delta_max_log
  destroy all

  sp lin 400 0.1e9 20e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let k_min = vecmin(k)
  let f_min = vecmax((k le k_min)*real(frequency))
  let delta_max = vecmax(mag(delta))
  if $k_min_log_str < k_min
    let k_min = $k_min_log_str
    let f_min = $f_min_log_str
  end
  if $delta_max_log_str > delta_max
    let delta_max = $delta_max_log_str
  end
  let f_min_ghz = f_min/1e9
  echo "k_min_{$configuration} = $&k_min"
  echo "k_min_ghz_{$configuration} = $&f_min_ghz"
  echo "delta_max_{$configuration} = $&delta_max"
  destroy all
end
.endc
.end
