* munco_core: the drawn block: VCO pairs and varactors, the bias references (varactor channel, n-well),
* the trim bank and the tail DAC. The coil and the 100 fF loads are off this block.
.subckt munco_core tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd vss
XVCO tankp tankn tail vtune vch vnw vdd vss munco_vco
XREF ibias en vch vnw vdd vss munco_vref
XTRIM tankp tankn t2 t1 t0 vdd vss munco_trim
XDAC tail ibias d4 d3 d2 d1 d0 en vdd vss munco_dac
.ends munco_core
