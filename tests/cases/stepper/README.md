# stepper cases

Records typed by hand in the format of benches/stepper.sp's stepper.txt, for tests/test_stepper.py.

| file | what it holds | the checker must give |
|---|---|---|
| walk_2bit.txt | target 3 from the start, no pd: the code walks 0 -> 1, then 1 -> 3 in one clock (pins 001 -> 010, two bits); ready rises a clock after the arrival with OUT at code 3 | failures 1, checks 9 (6 edges, 2 for the rise, 1 target) |
