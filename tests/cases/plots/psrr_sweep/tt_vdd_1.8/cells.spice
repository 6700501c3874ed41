* excerpt of the run's cells.spice
* The cells of bench psrr_sweep
* vref_core, extracted by Magic
