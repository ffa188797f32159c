remanence of a written pattern across a supply off time
* Model header, made in the run folder by run_study.sh:
*   tclsh tools/kit_header.tcl tt_mm > study_tt_mm.spice
.include study_tt_mm.spice
* BITCELL WITHOUT DIFFUSION GEOMETRY
* The bitcell of cells/bitcell.spice as it was when these figures were made.
* That file has since taken the diffusion areas and perimeters of the drawn
* cell, which population j below carries inline.
.subckt cross_coupled_pair_bare Q QB VDD VSS
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends
.subckt bitcell_bare BL BLB WL Q QB VDD VSS
XPAIR Q QB VDD VSS cross_coupled_pair_bare
XA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
* Default gmin (1e-12 S across every junction) is larger than the cold
* leakage of a storage node and would discharge it for us.
.option seed=1 gmin=1e-15
.param tr=1u tf=1u toff=1m wdata=0 voff=0
.param t0={5u+tf+toff}

* SUPPLY AND WRITE
* First ramp gives the natural pattern, the write sets every cell to wdata,
* then VDD falls in tf to voff, stays there for toff and ramps again.
vdd vdd 0 pwl(0 0 {tr} 1.8 5u 1.8 {5u+tf} {voff} {t0} {voff} {t0+tr} 1.8)
vwe we 0 pwl(0 0 3u 0 3.01u 1 4u 1 4.01u 0)
bbl bl 0 v = v(vdd)*(1 - v(we)*(1 - wdata))
bblb blb 0 v = v(vdd)*(1 - v(we)*wdata)
bwl wl 0 v = v(vdd)*v(we)
* Marks the end of the off time (1 to 2) and the read of the restart bit
* (2 to 3), because control variables pass times with six digits only.
vmk mk 0 pwl(0 0 {t0-1n} 1 {t0} 2 {t0+2u} 2 {t0+2u+1n} 3)

* STEP LIMITS
* Breakpoints every 1 ns during both ramps, every 10 ns during the write and
* every tf/100 during the fall and after it, so the off time can take long
* steps. Coarse steps in a ramp hold a cell on its metastable point, and in
* the fall they shift the residual by 10 %.
vc1 c1 0 pulse(0 1 0 1n 1n 1n 4n {1.2*tr/4n})
vc0 c0 0 pulse(0 1 3u 10n 10n 10n 40n 30)
vcf cf 0 pulse(0 1 5u {tf/100} {tf/100} {tf/100} {tf/25} 50)
vc2 c2 0 pulse(0 1 {t0} 1n 1n 1n 4n {1.2*tr/4n})
rc1 c1 0 1meg
rc0 c0 0 1meg
rcf cf 0 1meg
rc2 c2 0 1meg

* CELLS
* Eight bitcells without diffusion geometry per group (xs), and eight with
* the diffusion areas and perimeters of the extracted probe (xj). Without
* them the models give each drain a junction leakage of a few fA that
* hardly falls with temperature, which dominates a cold cell.
.subckt bitcell_jn BL BLB WL Q QB VDD VSS
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.09575 pd=0.965 as=0.1568 ps=1.13
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1302 pd=1.46 as=0.1029 ps=0.91
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.09575 pd=0.965 as=0.1568 ps=1.13
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1302 pd=1.46 as=0.1029 ps=0.91
XA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1197 pd=1.41 as=0.09575 ps=0.965
XA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1197 pd=1.41 as=0.09575 ps=0.965
.ends
.subckt oct_s bl blb wl vdd
x0 bl blb wl q0 qb0 vdd 0 bitcell_bare
x1 bl blb wl q1 qb1 vdd 0 bitcell_bare
x2 bl blb wl q2 qb2 vdd 0 bitcell_bare
x3 bl blb wl q3 qb3 vdd 0 bitcell_bare
x4 bl blb wl q4 qb4 vdd 0 bitcell_bare
x5 bl blb wl q5 qb5 vdd 0 bitcell_bare
x6 bl blb wl q6 qb6 vdd 0 bitcell_bare
x7 bl blb wl q7 qb7 vdd 0 bitcell_bare
.ends
.subckt oct_j bl blb wl vdd
x0 bl blb wl q0 qb0 vdd 0 bitcell_jn
x1 bl blb wl q1 qb1 vdd 0 bitcell_jn
x2 bl blb wl q2 qb2 vdd 0 bitcell_jn
x3 bl blb wl q3 qb3 vdd 0 bitcell_jn
x4 bl blb wl q4 qb4 vdd 0 bitcell_jn
x5 bl blb wl q5 qb5 vdd 0 bitcell_jn
x6 bl blb wl q6 qb6 vdd 0 bitcell_jn
x7 bl blb wl q7 qb7 vdd 0 bitcell_jn
.ends
xs0 bl blb wl vdd oct_s
xs1 bl blb wl vdd oct_s
xs2 bl blb wl vdd oct_s
xs3 bl blb wl vdd oct_s
xs4 bl blb wl vdd oct_s
xs5 bl blb wl vdd oct_s
xs6 bl blb wl vdd oct_s
xs7 bl blb wl vdd oct_s
xj0 bl blb wl vdd oct_j
xj1 bl blb wl vdd oct_j
xj2 bl blb wl vdd oct_j
xj3 bl blb wl vdd oct_j
xj4 bl blb wl vdd oct_j
xj5 bl blb wl vdd oct_j
xj6 bl blb wl vdd oct_j
xj7 bl blb wl vdd oct_j

.control
* CONDITIONS
* -D study_temp=T runs one temperature, -D study_voff=1 runs the residual
* supply sweep instead of the off-time sweep, -D study_tf=T sets the fall.
set temps = ( -40 27 125 )
if $?study_temp
  set temps = ( $study_temp )
end
set toffs = ( 1u 10u 100u 1m 10m 100m 1 )
set voffs = ( 0 )
set tf = 1u
if $?study_tf
  set tf = $study_tf
end
if $?study_voff
  set toffs = ( 1 )
  set voffs = ( 0.05 0.1 0.2 0.3 )
end

foreach tmp $temps
foreach vo $voffs
foreach to $toffs
foreach wd 0 1
  alterparam toff = $to
  alterparam wdata = $wd
  alterparam voff = $vo
  alterparam tf = $tf
  reset
  option temp = $tmp
  let t0 = 5u + $tf + $to
  let tend = t0 + 20u
  let tmx = tend/100
  tran 10n $&tend 0 $&tmx

  * PATTERNS AND RESIDUALS
  foreach pop s j
    let nat = 0
    let nfree = 0
    let nwr = 0
    let nfhd = 0
    let hsum = 0
    let hmax = 0
    let lsum = 0
    let dmin = 10
    let i = 0
    while i < 8
      let k = 0
      while k < 8
        meas tran vnat find v(x{$pop}{$&i}.q$&k) at=2u
        meas tran vrst find v(x{$pop}{$&i}.q$&k) when v(mk)=2.5
        meas tran vq find v(x{$pop}{$&i}.q$&k) when v(mk)=1.5
        meas tran vqb find v(x{$pop}{$&i}.qb$&k) when v(mk)=1.5
        let bnat = vnat gt 0.9
        let brst = vrst gt 0.9
        let hi = $wd*vq + (1 - $wd)*vqb
        let lo = $wd*vqb + (1 - $wd)*vq
        let nat = nat + bnat
        let nfree = nfree + (bnat ne $wd)
        let nwr = nwr + ((bnat ne $wd) and (brst eq $wd))
        let nfhd = nfhd + (bnat ne brst)
        let hsum = hsum + hi
        let lsum = lsum + lo
        if hi > hmax
          let hmax = hi
        end
        if hi - lo < dmin
          let dmin = hi - lo
        end
        let k = k + 1
      end
      let i = i + 1
    end
    let wr_pct = 100*nwr/nfree
    let fhd_pct = 100*nfhd/64
    let hmean = hsum/64
    let lmean = lsum/64
    echo cells $pop temp $tmp fall $tf toff $to voff $vo wdata $wd natural_ones $&nat written_pct = $&wr_pct fhd_pct = $&fhd_pct high_mean_v = $&hmean high_max_v = $&hmax low_mean_v = $&lmean diff_min_v = $&dmin
  end
  destroy all
end
end
end
end
.endc
.end
