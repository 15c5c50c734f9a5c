* corner header for the model's own decks in the tests: no kit devices
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=2.5
