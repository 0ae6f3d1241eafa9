# bias_cgm: power-down current through the start-up pull-up

With EN low the cell drew 94 nA at ff, 1.32 V, 85 C, against 100 nA allowed. Of that, 89 nA came from the EN-low preset of the start-up node. It held the node at VDD while the weak pull-up, whose source sat on the switched supply, conducted backwards into the switched rail and on through the core to VSS.

The weak pull-up now hangs from VDD itself and also does the preset, so the separate preset device was removed. The start-up node has no DC path with EN low, because its sense NMOS has its own series switch. The settled power-down current is now 9.4 nA at ff, 1.32 V, 85 C, most of it the off current of the supply switch.
