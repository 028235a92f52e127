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
.temp {{temperature}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
{{sources}}
cload {{output}} 0 1f
xdut {{ports}} {{cell}}

.control
set noaskquit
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
{{points}}
quit
.endc
.end
