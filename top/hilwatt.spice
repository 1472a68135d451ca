* Hilwatt harvester macro
.subckt hilwatt RFP RFN VOUT PG VREF VSS
XRECT RFP RFN VOUT VSS rectifier
XBIAS VOUT IBL IBP OK VSS bias
XLIM VOUT VREF IBL OK VSS limiter
XPGDIV VOUT TAPR TAPF VSS pg_div
XPGMON VOUT TAPR TAPF VREF IBP PG VSS pg_monitor
.ends hilwatt
