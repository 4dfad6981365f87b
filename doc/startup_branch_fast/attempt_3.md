# Fast-ramp attempt 3: PTAT Miller capacitor halved

Row startup_branch_fast, time from the source crossing vdd_min to the working branch, at ss_cold, tt and ff_hot. PTAT Miller capacitor halved (two units), schematic: 1 us ramp 7.8, 6.8, 7.3 us; 10 us 5.9, 4.7, 5.2 us; ptat_lg margin 71.7 to 73.5 deg.

The attempt and its analysis are in `doc/failures.md`, entry 14.
