# the 125 C corner of the library's cells, scaled from their 25 C tables
set scaled tt_125C_1v80_scaled
set scaled_library [::epocharc::build_path lib ${library_name}__$scaled.lib]
file delete -force $scaled_library

# direct delay tables at the fit temperatures, on the 25 C grids, for the
# calibrated form's weights; they are never written as libraries
foreach corner {tt_n40C_1v80 tt_085C_1v80} {
    char_arcs -corner $corner -kinds delay -grids tt_025C_1v80 -jobs $jobs
}
lap calibration

# both forms tried on the kit's own 25 C and 100 C tables, a comparison only
kit_trial -from tt_025C_1v80 -calibration {tt_n40C_1v80 tt_085C_1v80} -reference tt_100C_1v80 \
    -report reports/corners/kit_trial.txt

scale_corner -from tt_025C_1v80 -to $scaled -calibration {tt_n40C_1v80 tt_085C_1v80} -jobs $jobs
lap "125 C"

judge_corner $scaled -jobs $jobs -report reports/corners/$scaled.txt
report_picks -corner $scaled -from tt_025C_1v80 -calibration {tt_n40C_1v80 tt_085C_1v80} reports/corners/picks.txt
lap judge

write_liberty -corner $scaled -comment "Made by flows/$library_name.tcl. [::epocharc::corner::comment $scaled]" \
    $scaled_library
