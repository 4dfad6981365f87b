# Fast-ramp attempt 1: Start-up of entries 12 and 13

Row startup_branch_fast, time from the source crossing vdd_min to the working branch, at ss_cold, tt and ff_hot. Start-up of doc/failures.md entries 12 and 13 (sense on vbn, 0.2 pF MIM to vdda_i), extracted, time from vdd_min to the branch at ss_cold, tt, ff_hot: 1 us ramp 10.49, 5.53, 10.69 us; 10 us 8.55, 4.77, 7.65 us; 20 us 6.37, 3.89, 1.51 us; 30 us 4.37, 2.60, 0.55 us; 50 us 0.33, -1.56, -3.72 us.

The attempt and its analysis are in `doc/failures.md`, entry 14.
