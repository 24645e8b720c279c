A run folder as `signoff run` leaves it (spec/BENCH/POINT/ with each tool's log and its command line LOG.cmd),
cut down to what benches/cost.py reads, for tests/test_cost.py. Each log is stored as LOG.case (the project's
.gitignore leaves out *.log); the tests copy the folder and drop the suffix. The figures are made up, each run's
its own: loop at tt 1500 s and at ss 2100 s, model at ff and 200 MHz 540 s (each printed as cpu_s); line and
tuning at tt print no cpu_s, so the tests set their logs' times 900 s and 300 s after their command lines'.
