CI time
=======

CI runs ``make test``: the unit tests, then ``signoff run signoff/dabtrim.toml``
with one ngspice thread a run on all cores. Almost all of its time goes into
the whole-macro transients, so their simulation rate sets the budget.

Simulation rate
---------------

The rate is microseconds of whole-macro simulation per CPU minute, measured at
tt on this machine. Two ngspice 45 builds are installed: CI runs the stock one
(``FARM_NGSPICE=0``), while interactive sessions run a faster build.

RATE_TABLE

The plan assumed 20 to 30 us a CPU minute. The stock build is well below that,
so the windows are already at their minimum of 13 carrier periods, and the
starts are as short as a settled start allows.

Runs
----

RUN_TABLE

Wall time
---------

WALL_TIME
