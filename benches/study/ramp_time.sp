start-up pattern against ramp time, temperature and final supply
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
* leakage that this study is about.
.option seed=1 gmin=1e-15
.param tr=1u vf=1.8

* SUPPLY
* Bitlines follow VDD as under PRE_N, wordlines stay low. No device noise.
vdd vdd 0 pwl(0 0 {tr} {vf})
ebl bl 0 vdd 0 1
vwl wl 0 0

* TWO DIES OF 16 x 16
* Die s uses the bitcell without diffusion geometry. Die j uses the same cell with the
* diffusion areas and perimeters of the extracted probe. Without them the
* models give each drain a junction leakage of a few fA that hardly falls
* with temperature, which dominates a cold cell.
.subckt bitcell_jn BL BLB WL Q QB VDD VSS
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.09575 pd=0.965 as=0.1568 ps=1.13
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1302 pd=1.46 as=0.1029 ps=0.91
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.09575 pd=0.965 as=0.1568 ps=1.13
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1302 pd=1.46 as=0.1029 ps=0.91
XA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1197 pd=1.41 as=0.09575 ps=0.965
XA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1197 pd=1.41 as=0.09575 ps=0.965
.ends
.subckt row_s bl wl vdd
x0 bl bl wl q0 qb0 vdd 0 bitcell_bare
x1 bl bl wl q1 qb1 vdd 0 bitcell_bare
x2 bl bl wl q2 qb2 vdd 0 bitcell_bare
x3 bl bl wl q3 qb3 vdd 0 bitcell_bare
x4 bl bl wl q4 qb4 vdd 0 bitcell_bare
x5 bl bl wl q5 qb5 vdd 0 bitcell_bare
x6 bl bl wl q6 qb6 vdd 0 bitcell_bare
x7 bl bl wl q7 qb7 vdd 0 bitcell_bare
x8 bl bl wl q8 qb8 vdd 0 bitcell_bare
x9 bl bl wl q9 qb9 vdd 0 bitcell_bare
x10 bl bl wl q10 qb10 vdd 0 bitcell_bare
x11 bl bl wl q11 qb11 vdd 0 bitcell_bare
x12 bl bl wl q12 qb12 vdd 0 bitcell_bare
x13 bl bl wl q13 qb13 vdd 0 bitcell_bare
x14 bl bl wl q14 qb14 vdd 0 bitcell_bare
x15 bl bl wl q15 qb15 vdd 0 bitcell_bare
.ends
.subckt row_j bl wl vdd
x0 bl bl wl q0 qb0 vdd 0 bitcell_jn
x1 bl bl wl q1 qb1 vdd 0 bitcell_jn
x2 bl bl wl q2 qb2 vdd 0 bitcell_jn
x3 bl bl wl q3 qb3 vdd 0 bitcell_jn
x4 bl bl wl q4 qb4 vdd 0 bitcell_jn
x5 bl bl wl q5 qb5 vdd 0 bitcell_jn
x6 bl bl wl q6 qb6 vdd 0 bitcell_jn
x7 bl bl wl q7 qb7 vdd 0 bitcell_jn
x8 bl bl wl q8 qb8 vdd 0 bitcell_jn
x9 bl bl wl q9 qb9 vdd 0 bitcell_jn
x10 bl bl wl q10 qb10 vdd 0 bitcell_jn
x11 bl bl wl q11 qb11 vdd 0 bitcell_jn
x12 bl bl wl q12 qb12 vdd 0 bitcell_jn
x13 bl bl wl q13 qb13 vdd 0 bitcell_jn
x14 bl bl wl q14 qb14 vdd 0 bitcell_jn
x15 bl bl wl q15 qb15 vdd 0 bitcell_jn
.ends
xs0 bl wl vdd row_s
xs1 bl wl vdd row_s
xs2 bl wl vdd row_s
xs3 bl wl vdd row_s
xs4 bl wl vdd row_s
xs5 bl wl vdd row_s
xs6 bl wl vdd row_s
xs7 bl wl vdd row_s
xs8 bl wl vdd row_s
xs9 bl wl vdd row_s
xs10 bl wl vdd row_s
xs11 bl wl vdd row_s
xs12 bl wl vdd row_s
xs13 bl wl vdd row_s
xs14 bl wl vdd row_s
xs15 bl wl vdd row_s
xj0 bl wl vdd row_j
xj1 bl wl vdd row_j
xj2 bl wl vdd row_j
xj3 bl wl vdd row_j
xj4 bl wl vdd row_j
xj5 bl wl vdd row_j
xj6 bl wl vdd row_j
xj7 bl wl vdd row_j
xj8 bl wl vdd row_j
xj9 bl wl vdd row_j
xj10 bl wl vdd row_j
xj11 bl wl vdd row_j
xj12 bl wl vdd row_j
xj13 bl wl vdd row_j
xj14 bl wl vdd row_j
xj15 bl wl vdd row_j

.control
* CONDITIONS
* Pass 0 is enrollment. In pass 1, -D study_vf=V runs one final supply and
* -D study_temp=T one temperature.
set vf1 = ( 1.8 1.62 1.98 )
if $?study_vf
  set vf1 = ( $study_vf )
end
setplot const
let enr = vector(512)

foreach pass 0 1
  if $pass = 0
    set vfs = ( 1.8 )
    set ramps = ( 1u )
  else
    set vfs = ( $vf1 )
    set ramps = ( 100n 1u 10u 100u )
  end
  foreach vf $vfs
  * the supply corners only at the temperature corners
  set temps = ( -40 125 )
  if $vf = 1.8
    set temps = ( -40 27 125 )
  end
  if $?study_temp
    set temps = ( $study_temp )
  end
  if $pass = 0
    set temps = ( 27 )
  end
  foreach tmp $temps
  foreach tr $ramps
    alterparam tr = $tr
    alterparam vf = $vf
    reset
    option temp = $tmp
    * Steps finer than a ten-thousandth of the ramp, or cells stall on their
    * metastable point.
    let tstop = 1.2*$tr
    let tmx = $tr/10000
    tran $&tmx $&tstop 0 $&tmx

    * BITS, ONES AND FHD
    let last = length(time) - 1
    let d = 0
    foreach die s j
      let ones = 0
      let nfhd = 0
      let r = 0
      while r < 16
        let c = 0
        while c < 16
          let n = 256*d + 16*r + c
          let b = v(x{$die}{$&r}.q$&c)[last] gt $vf/2
          if $pass = 0
            let enr[n] = b
          end
          let ones = ones + b
          let nfhd = nfhd + (b ne enr[n])
          let c = c + 1
        end
        let r = r + 1
      end
      let ones_pct = 100*ones/256
      let fhd_pct = 100*nfhd/256
      echo die $die pass $pass temp $tmp ramp $tr vdd $vf ones_pct = $&ones_pct fhd_pct = $&fhd_pct
      let d = d + 1
    end
    destroy all
  end
  end
  end
end
.endc
.end
