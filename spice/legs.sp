.subckt legs pad pd pu_n pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss

* PULL-DOWN LEGS
* Six instances, not one of m = 6: ngspice passes m on a subcircuit instance to the resistors
* and capacitors inside but not to the OSDI transistors. The lane benches merge them with m on every device.
xpd1 pad pd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg
xpd2 pad pd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg
xpd3 pad pd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg
xpd4 pad pd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg
xpd5 pad pd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg
xpd6 pad pd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg

* PULL-UP LEGS
xpu1 pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg
xpu2 pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg
xpu3 pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg
xpu4 pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg
xpu5 pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg
xpu6 pad pu_n puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg

* PAD
xpad pad vss dq_pad
.ends
