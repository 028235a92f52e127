PECAN stage {{net}} input {{edge}} at {{transition}}
* The net's driver and receivers, the kit's transistor netlists with side
* inputs tied as in the net's Verilog, on the SPICE twin of the net. Each
* receiver's output carries a fixed load. Prints ST SINK delay=DELAY
* slew=SLEW, from the input's crossing to each receiver input's.
{{header}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.include {{twin}}
.option num_threads=1
.temp {{temperature}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
vin in 0 pwl({{ramp}})
{{driver}}
{{net_instance}}

* receivers and their loads
{{receivers}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
quit
.endc
.end
