* ==============================================================================
* sensor_drive.spice  sensor stimulus and common-mode compensation
* ==============================================================================

.subckt sensor_drive VDDA VSS VS SDRV SP SN CLP CLPB STM STMB

* ------------------------------------------------------------------------------
* Sensor common electrode
* ------------------------------------------------------------------------------

* to VS during STM
xsvn   SDRV STM  VS   VSS  sg13_hv_nmos w=16u l=0.45u ng=2 as=4.8p ad=4.8p ps=20u pd=20u
xsvp   SDRV STMB VS   VDDA sg13_hv_pmos w=16u l=0.45u ng=2 as=4.8p ad=4.8p ps=20u pd=20u

* to VSS during CLP
* Small, because its gate edge at the clamp opening kicks SDRV and so the
* input common mode just as the CDS starts to integrate. It has the whole of
* phase A to settle the sensor.
xsgn   SDRV CLP  VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.5p ad=0.5p ps=3.7u pd=3.7u

* ------------------------------------------------------------------------------
* Compensation drive in antiphase
* ------------------------------------------------------------------------------

* to VS during CLP, small for the same reason
xcvn   CDRV CLP  VS   VSS  sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
xcvp   CDRV CLPB VS   VDDA sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* to VSS during STM
xcgn   CDRV STM  VSS  VSS  sg13_hv_nmos w=12u l=0.45u ng=2 as=3.6p ad=3.6p ps=15u pd=15u

* compensation caps, bottom plates on CDRV
xcmp   SP   CDRV cap_cmim w=25.77u l=25.77u
xcmn   SN   CDRV cap_cmim w=25.77u l=25.77u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwsdrv SDRV VSS  20f
cwcdrv CDRV VSS  20f

.ends sensor_drive
