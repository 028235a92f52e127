PECAN arc sweep {{cell}} {{corner}}
* Every arc, edge, input transition and load of the cell in one session,
* run by loops over tables of arcs, axes and points. Each point prints PT
* with its arc, edge, transition and load, its delay, first and second slew
* threshold crossings, stop time and step; each pin capacitance run prints
* PC ID charge.
{{header}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.option num_threads=1
.option chgtol={{charge_tolerance}}
.temp {{temperature}}
{{nodesets}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
{{sources}}
cload {{output}} 0 1f
xdut {{ports}} {{cell}}

* marker sources: their corners force time points over the input ramp and
* the expected output edge, and they drive nothing but their own resistors
vmark_ramp mark_ramp 0 pwl(0 0 1 0)
rmark_ramp mark_ramp 0 1meg
vmark_edge mark_edge 0 pwl(0 0 1 0)
rmark_edge mark_edge 0 1meg

.control
set noaskquit
save all @cload[i]
let tend_prev = 0
let slew_prev = 0
let tend_prev2 = 0
let slew_prev2 = 0
let slew_est = 0
let slope = 0
let tend_first = 0
let slew_first = 0
let tstop = 0
let tmax = 0
let tend_first2 = 0
let ramp_first = 0
let ramp_first2 = 0
let tend_est = 0
let margin = 0
let fine = 0
let coarse = 0
let edge_begin = 0
let edge_end = 0
let late = 0
let tail = 0
let mark_step = 0
let mark_count = 0
let marks = vector(4) * 0
let k = 0
let attempt = 0
let resolved = 0
let edge_step = 0
let marked = 0
let from_row = 0
let here = 0
let lag = 0
let loads_count = 0
{{points}}
quit
.endc
.end
