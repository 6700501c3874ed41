* excerpt of the run's cells.spice
* The cells of bench tc
* vref_core, extracted by Magic
