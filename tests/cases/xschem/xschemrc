# Symbol folders of the filter cell's testbenches
# cacwin_symbols names the folder of the filter cell's symbol when it is set by --preinit, which runs before this file
if {![info exists cacwin_symbols]} {
  set cacwin_symbols [file normalize [file dirname [info script]]/../../../views/xschem]
}
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :$cacwin_symbols
