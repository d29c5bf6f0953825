append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
