# A floating detector node drew 2.7 uA in power-down

In power-down both current sources on the supply-good detector's sense node are off, so the node floated to
mid-rail and the inverter it drives conducted. The wake testbench read 2683 nA of power-down current at tt
against 3.5 nA before the detector was added. An NMOS on pd now holds the node at vss, and the same
testbench reads 3.7 nA.
