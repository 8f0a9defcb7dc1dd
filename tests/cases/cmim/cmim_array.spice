* cmim_array stand-in: CA and its top plate's wiring exactly 1 % above CB and CB's wiring
.subckt cmim_array CA_TOP CA_BOT CB_TOP CB_BOT VSS
CA CA_TOP CA_BOT 1.2120p
CB CB_TOP CB_BOT 1.2000p
CWA_BOTTOM CA_TOP CA_BOT 10.10f
CWB_BOTTOM CB_TOP CB_BOT 10.00f
CWA_SUBSTRATE CA_TOP VSS 33.33f
CWB_SUBSTRATE CB_TOP VSS 33.00f
CWA_CROSS CA_TOP CB_BOT 6.06f
CWB_CROSS CB_TOP CA_BOT 6.00f
CW_BOTTOMS CA_BOT CB_BOT 59f
.ends cmim_array
