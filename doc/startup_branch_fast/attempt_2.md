# Fast-ramp attempt 2: vbn filter halved

Row startup_branch_fast, time from the source crossing vdd_min to the working branch, at ss_cold, tt and ff_hot. Vbn filter halved (Rbn of five units), schematic: 1 us ramp 12.9, 10.4, 8.2 us; 10 us 11.3, 9.0, 6.2 us; ptat_lg margin 63.4 to 65.2 deg.

The attempt and its analysis are in `doc/failures.md`, entry 14.
