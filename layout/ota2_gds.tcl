# ota2 on its own, written to build/layout by a Magic of its own because of
# the RPM layer of its resistors

set output_folder build/layout
file mkdir $output_folder
drc off
source layout/ota2.tcl
ota2::draw
gds write $output_folder/ota2.gds
quit -noprompt
