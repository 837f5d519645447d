gm/ID sweep of nfet_01v8 and pfet_01v8, tt, 27 C
* One 6 um finger per device, VDS = VDD/2, swept in VGS. The models come
* from models.spice, which make writes into the run folder.
.include models.spice
.temp 27

* one finger of 6 um, drain and source strips 0.29 um wide
.param wf=6 dj={0.29*wf} pj={2*(wf+0.29)}

VD  d  0 0.9
VG  g  0 0
VDP dp 0 -0.9
VGP gp 0 0

XN15 d g 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=0.15 nf=1 ad={dj} as={dj} pd={pj} ps={pj}
XN18 d g 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=0.18 nf=1 ad={dj} as={dj} pd={pj} ps={pj}
XN50 d g 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=0.5  nf=1 ad={dj} as={dj} pd={pj} ps={pj}
XP15 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.15 nf=1 ad={dj} as={dj} pd={pj} ps={pj}
XP18 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.18 nf=1 ad={dj} as={dj} pd={pj} ps={pj}
XP50 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.5  nf=1 ad={dj} as={dj} pd={pj} ps={pj}

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
foreach dev n15 n18 n50
  set inst = m.x{$dev}.msky130_fd_pr__nfet_01v8
  let w = 6
  save g gp @{$inst}[id] @{$inst}[gm] @{$inst}[gds] @{$inst}[cgg] @{$inst}[cgso] @{$inst}[cgdo]
  dc VG 0.2 1.8 0.01
  let vgs = v(g)
  let id = abs(@{$inst}[id])
  let gm = abs(@{$inst}[gm])
  let gds = abs(@{$inst}[gds])
  * BSIM4 cgg leaves out the overlap capacitance, which is a third of the total here
  let cgg = abs(@{$inst}[cgg]) + abs(@{$inst}[cgso]) + abs(@{$inst}[cgdo])
  let id_per_w_ua_um = 1e6*id/w
  let gm_over_id = gm/id
  let ft_ghz = 1e-9*gm/(2*pi*cgg)
  let gm_over_gds = gm/gds
  wrdata gmid_{$dev}.txt vgs id_per_w_ua_um gm_over_id ft_ghz gm_over_gds
  destroy all
end

* pfet: VGS and VDS negative, tabulated as magnitudes
foreach dev p15 p18 p50
  set inst = m.x{$dev}.msky130_fd_pr__pfet_01v8
  let w = 6
  save g gp @{$inst}[id] @{$inst}[gm] @{$inst}[gds] @{$inst}[cgg] @{$inst}[cgso] @{$inst}[cgdo]
  dc VGP -0.2 -1.8 -0.01
  let vgs = -v(gp)
  let id = abs(@{$inst}[id])
  let gm = abs(@{$inst}[gm])
  let gds = abs(@{$inst}[gds])
  let cgg = abs(@{$inst}[cgg]) + abs(@{$inst}[cgso]) + abs(@{$inst}[cgdo])
  let id_per_w_ua_um = 1e6*id/w
  let gm_over_id = gm/id
  let ft_ghz = 1e-9*gm/(2*pi*cgg)
  let gm_over_gds = gm/gds
  wrdata gmid_{$dev}.txt vgs id_per_w_ua_um gm_over_id ft_ghz gm_over_gds
  destroy all
end
.endc
.end
