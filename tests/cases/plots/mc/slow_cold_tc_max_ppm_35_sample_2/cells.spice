* excerpt of the run's cells.spice
* The cells of bench mc
* vref_core, extracted by Magic
