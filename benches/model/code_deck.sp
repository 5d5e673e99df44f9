* ----------------------------------------------------------------------------
* code_deck.sp : bank bits driven by a kit cell on a held tank
* ----------------------------------------------------------------------------
* The dollar fields are filled in by model_stage.py.

.include ${header}
.include ${netlist}
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 klu

* ============================================================================
* Supplies
* ============================================================================
vdd       vdd   0  ${vdd}
vss       vss   0  0
vm        m     0  0

* ============================================================================
* Logic edges through the driver cell
* ============================================================================
${driver_cell}
${drives}

* ============================================================================
* Bank of the tested bit, on its own held tank sources
* ============================================================================
${banks}

.save ${saves}
.tran 1p ${stop} 0 5p

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt ${saves}
.endc
.end
