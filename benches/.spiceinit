* ==============================================================================
* .spiceinit                        ngspice set-up of the project's benches
* ==============================================================================

* one thread for each ngspice run
set num_threads=1

* kit models and their compiled PSP model
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
