* lna_core: input stage and PTAT core, the drawn cell
.subckt lna_core rfin e ch b c ea pgate vref pd pdb vdd vss
xin rfin e ch b c vss cb_input
xptat ea pgate vref pd pdb vdd vss ptat_core
.ends lna_core
