source tests/harness.tcl
source benches/linearity_extracted.tcl

set cases tests/cases

# Swapping the array

harness::case cells/one_array {
    set swapped [extracted::cells [extracted::text $cases/extracted_cells.spice] \
        [extracted::text $cases/extracted_array.spice]]
    expr {$swapped eq [extracted::text $cases/extracted_cells_swapped.spice] ? "swapped" : $swapped}
} swapped

harness::refuses cells/none {
    extracted::cells [extracted::text $cases/extracted_cells_none.spice] [extracted::text $cases/extracted_array.spice]
} "linearity_extracted: the cells hold 0 subcircuits cdac_array, one expected"

harness::refuses cells/two {
    extracted::cells [extracted::text $cases/extracted_cells_two.spice] [extracted::text $cases/extracted_array.spice]
} "linearity_extracted: the cells hold 2 subcircuits cdac_array, one expected"

harness::refuses cells/extracted_without_array {
    extracted::cells [extracted::text $cases/extracted_cells.spice] [extracted::text $cases/extracted_other.spice]
} "linearity_extracted: the extracted netlist holds no subcircuit cdac_array"

# The extracted netlist is read before any run folder is made.
harness::refuses main/extracted_missing {
    set folder [harness::temporary_folder]
    extracted::main [list $folder [file join $folder absent.spice] [file join $folder out] 1]
} "linearity_extracted: no file *absent.spice"

harness::refuses main/arguments {extracted::main {runs extracted.spice}} \
    "usage: tclsh benches/linearity_extracted.tcl RUNS EXTRACTED OUTPUT JOBS"

harness::refuses main/no_jobs {extracted::main {runs extracted.spice out 0}} \
    "linearity_extracted: JOBS = 0, a whole number of at least 1 expected"

harness::refuses main/jobs_letters {extracted::main {runs extracted.spice out two}} \
    "linearity_extracted: JOBS = two, a whole number of at least 1 expected"

# Reading a run's log

harness::case figures/good {
    set figures [extracted::figures $cases/extracted_run_good.txt]
    lmap name {dnl_lsb inl_lsb dnl_inl_ok enob} {dict get $figures $name}
} {0.115465 0.220363 1 10.9225}

harness::refuses figures/no_dnl {extracted::figures $cases/extracted_run_no_dnl.txt} \
    "linearity_extracted: *extracted_run_no_dnl.txt gives no dnl_lsb"

harness::refuses figures/garbled_value {extracted::figures $cases/extracted_run_garbled.txt} \
    "linearity_extracted: *extracted_run_garbled.txt has a figure that is not a number: inl_lsb = 0.2203.63"

# Tcl reads 0x1f as 31, and a second value on the line would once have
# dropped the line without a word.
harness::refuses figures/hexadecimal {extracted::figures $cases/extracted_run_hex.txt} \
    "linearity_extracted: *extracted_run_hex.txt has a figure that is not a number: dnl_lsb = 0x1f"

harness::refuses figures/two_values {extracted::figures $cases/extracted_run_split.txt} \
    "linearity_extracted: *extracted_run_split.txt has a figure that is not a number: enob = 10.9225 10.9"

harness::done
