Bias start-up pull-up and the slow-corner model bin
===================================================

The start-up branch of the bias block holds its sense node high through a weak, always-on PMOS. The first version drew it at W = 0.42 um and L = 20 um. At the typical and fast corners it simulated normally, but at the slow corner ngspice stopped with ``Fatal: Pclm = -0.00102272 is not positive`` in the ``pshort_model.41`` bin that this size selects, so the block could not be simulated there at all.

The device is now drawn at L = 10 um, which falls in a bin that loads at every corner. The pull-up current stays at a few microamperes, because the node only has to turn the injection device on while the core carries no current.
