# Fast-ramp attempt 4: PTAT tail boost switched by start

Row startup_branch_fast, time from the source crossing vdd_min to the working branch, at ss_cold, tt and ff_hot. PTAT amplifier tail tripled while start is high (four vbn units switched by start, off on the working branch), drawn in a copy and extracted: 1 us ramp 9.40, 12.23, 11.67 us; 10 us 7.51, 10.13, 9.51 us; 20 us 5.37, 6.99, 5.31 us; 30 us 3.38, 1.22, -0.50 us; 50 us -0.16, -1.96, -4.12 us.

The attempt and its analysis are in `doc/failures.md`, entry 14.
