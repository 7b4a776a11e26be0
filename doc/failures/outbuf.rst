Output buffer design failures
=============================

No design failure was met. The first sizing, taken from the delay table at the typical corner, met its hand
figures within 6 % in the first run (schematic, ``signoff sim signoff/tumvane.toml outbuf --corner tt``), and
the slow and fast corners needed no change. The bench runs at a 2 ps maximum step for the reason given in
note 3 of *Reference receiver design failures*.
