* Toy corner header for the loop-break driver's end-to-end test: no kit, only what the
* sign-off header sets that the deck relies on.
.option seed=1
.temp 27
.param vdd=1.8
