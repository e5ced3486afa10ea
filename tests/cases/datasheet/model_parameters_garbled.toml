[point.tt_27C
process = tt
