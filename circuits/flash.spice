.subckt flash inp inn vrefp vrefn f1 f2 f3 ps psb pseb vdd vss
* threshold sign set by the reference plate drive
xf1 inp inn vrefp vrefn ps psb pseb psb ps f1 f1b vdd vss comparator_half
xf2 inp inn vrefp vrefn ps psb pseb ps  ps f2 f2b vdd vss comparator
xf3 inp inn vrefp vrefn ps psb pseb ps psb f3 f3b vdd vss comparator_half
.ends flash
