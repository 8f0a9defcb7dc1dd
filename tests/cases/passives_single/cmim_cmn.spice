* cmim_cmn stand-in: 3.83 pF and 20 fF of top plate wiring to VSS, 3.85 pF in all
.subckt cmim_cmn TOP BOT VSS
CMN TOP BOT 3.83p
CW_SUBSTRATE TOP VSS 20f
CW_BOTTOMS BOT VSS 50f
.ends cmim_cmn
