* ml_slice sense amplifier input-referred offset, binary search by alter
.param vos_test=0
.csparam half={vdd/2}

* SOLVER
.options klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref reference 0 {vdd/2}
rref reference vref 2k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* MATCH LINE DRIVE
* The line is stepped from a definite miss to the level under test, then settles for about 8 time constants before the judged evaluation.
vline drive 0 pwl(0 {vdd/2-0.1} 2n {vdd/2-0.1} 2.1n {vdd/2})
rline drive line 5k
xcline line 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
vtest line ml {vos_test}

* CONTROLS
vsae clock 0 pulse(0 {vdd} 0.2n 80p 80p 1.6n 4.8n)
rsae clock sae 200
rrst rst 0 1k
rpre pre 0 1k
rpredict predict 0 1k
rvbp vdd vbp 1k

xslice ml vref vbp rst pre predict sae match trip vdd 0 ml_slice
xcmatch match 0 sky130_fd_pr__cap_mim_m3_1 W=2.45 L=2.45 MF=1 m=1
xctrip trip 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.control
set num_threads=1
let low = -0.05
let high = 0.05
let step = 0
let steps = 11
let points = 0
shell rm -f offset_decisions.txt

* BISECTION
* Both ends come first, so a sample that never flips leaves two equal decisions for the post script to reject.
while step lt steps
  if step = 0
    let trial = low
  else
    if step = 1
      let trial = high
    else
      let trial = (low + high) / 2
    end
  end
  let miss = half - 0.1
  let level = half + trial
  alter @vline[pwl] = [ 0 $&miss 2n $&miss 2.1n $&level ]
  tran 5p 6.6n
  meas tran conditioned find v(match) at=1.9n
  meas tran input find v(line) at=4.95n
  meas tran reference find v(vref) at=4.95n
  meas tran final find v(match) at=6.6n
  let difference = input - reference
  let decision = final gt half
  if conditioned gt 0.3 * half
    echo "conditioning evaluation did not read a miss" >> offset_decisions.txt
  end
  if abs(final - half) lt 0.6 * half
    echo "$&difference unresolved" >> offset_decisions.txt
  else
    echo "$&difference $&decision" >> offset_decisions.txt
  end
  if step gt 1
    if decision
      let high = trial
    else
      let low = trial
    end
  end
  let points = points + length(time)
  destroy all
  let step = step + 1
end
echo "sim_points = $&points"

* CPU TIME
* ngspice reports wall time alone, so the post reads the tick rate and this
* process's /proc stat line (PPID is ngspice under its shell). Backquotes
* would be expanded by ngspice itself, so each goes on its own line.
shell getconf CLK_TCK | tee cpu.txt
shell cat /proc/${PPID}/stat | tee -a cpu.txt
.endc
.end
