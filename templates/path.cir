PECAN path {{design}} input {{edge}} at {{transition}}
* The five-stage path at transistor level: the kit's netlists of every cell,
* side inputs tied as in the Verilog, on the SPICE twins of its nets, and a
* fixed load on the last receiver's output. Prints PA SINK delay=DELAY, from
* the input's crossing to each receiver input's.
{{header}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.include {{twin}}
.option num_threads=1
.temp {{temperature}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
vin in 0 pwl({{ramp}})

* cells and nets
{{stages}}
cout out 0 {{load}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
quit
.endc
.end
