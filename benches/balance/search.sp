rect4 balance: held steady state of ALL-S at 0.5 mW and of every mode at 2 mW
.include %header
.include %netlist
.include %fixture

* Keeps the initial solution of each run out of the log
.options noinit

.control
set num_threads=1
set numdgt=12
setplot const
let frequency = %frequency
%tasks

.include %steady

* One line a result and task, at full precision for the window runs
setplot const
let k = 0
while k < ntask
  print res_ok[$&k]
  print res_pce[$&k]
  print res_amp[$&k]
  print res_vhold[$&k]
  let k = k + 1
end
echo "balance: search finished"
.endc
.end
