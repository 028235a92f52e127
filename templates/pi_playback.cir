PECAN {{bench}} {{net}} input {{edge}} into the {{load}}
* The net's driver, side inputs tied as in its Verilog, takes a rail-to-rail
* input ramp and drives the load at its pin drv. Prints PP delay=DELAY
* slew=SLEW, the input-to-pin delay and the pin's slew.
{{header}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.option num_threads=1
.temp {{temperature}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
vin in 0 pwl({{ramp}})
{{driver}}

* load
{{load_lines}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}
* a failed measure leaves the preset -1, which the reader refuses
let delay = -1
let slew = -1
meas tran delay trig v(in) val={{input_level}} {{input_edge}}=1 targ v(drv) val={{output_level}} {{output_edge}}=1
meas tran slew trig v(drv) val={{slew_start}} {{output_edge}}=1 targ v(drv) val={{slew_end}} {{output_edge}}=1
echo "PP delay=$&delay slew=$&slew"
quit
.endc
.end
