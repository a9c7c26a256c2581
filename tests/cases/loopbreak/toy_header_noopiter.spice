* Toy corner header that sends every operating point straight to gmin stepping (noopiter): the
* driver must refuse the run from its log alone, since the data it returns look complete.
.option seed=1
.temp 27
.param vdd=1.8
.options noopiter
