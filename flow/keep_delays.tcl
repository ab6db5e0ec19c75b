# Keep the step enables' delay cells, which timing repair would take for plain buffers
set kept 0
foreach cell [get_cells *] {
    if {[string match "*hold.delay_cell" [get_full_name $cell]]} {
        set_dont_touch $cell
        incr kept
    }
}
if {$kept != 10} {
    error "found $kept step-enable delay cells, not 10"
}
