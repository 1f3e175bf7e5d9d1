* ------------------------------------------------------------------------------
* ca.spice  charge amplifier: OTA, core, drivers and overload comparator
* ------------------------------------------------------------------------------

.subckt ca VDD VSS VEXC VCM S1 S2 PM VOUTP VOUTN AZI AZ REE RE X LS RNG NB PB NC PC
+ ST OVL OVLV
xota  VDD VSS S1 S2 OP ON VCM NB PB NC PC ota_fd
xctb  VDD VSS VEXC VCM S1 S2 PM OP ON VOUTP VOUTN AZI AZ REE RE X LS RNG ctblock
* the estimate at the strobe, and vo and vout through the level shift
xovd  VDD VSS OP ON ST NB OVL ovd
xovv  VDD VSS VOUTP VOUTN ST NB OVLV ovd
xovw  VSS ST OVL ovd_routes
xovvw VSS ST OVLV ovd_routes
.ends ca

* ------------------------------------------------------------------------------
* Core with its drivers
* ------------------------------------------------------------------------------

* The benches that cut the OTA outputs from the core use this level too
.subckt ctblock VDD VSS VEXC VCM S1 S2 PM OP ON VOUTP VOUTN AZI AZ REE RE X LS RNG
xdrv  VDD VSS AZI AZ REE RE X LS RNG
+     azi_buf azi_bar az_buf az_bar re_buf re_bar ree_buf ree_bar
+     ls_buf ls_bar x_buf x_bar rng_buf rng_bar ctdrv
xcore VDD VSS VEXC VCM
+     azi_buf azi_bar az_buf az_bar re_buf re_bar ree_buf ree_bar
+     ls_buf ls_bar x_buf x_bar rng_buf rng_bar
+     S1 S2 PM OP ON VOUTP VOUTN ctcore
xwire VSS S1 S2 OP ON VOUTP VOUTN ca_routes
.ends ctblock

* ------------------------------------------------------------------------------
* Route estimates
* ------------------------------------------------------------------------------

* Schematic-only loads of the routes between ota_fd, ctcore, ctdrv and the
* sample-and-hold, which no drawn cell carries. The core's own wiring comes
* from its extraction.
.subckt ca_routes VSS S1 S2 OP ON VOUTP VOUTN
cs1   S1    VSS 10f
cs2   S2    VSS 10f
cop   OP    VSS 10f
con   ON    VSS 10f
coutp VOUTP VSS 10f
coutn VOUTN VSS 10f
.ends ca_routes

* Schematic-only loads of the strobe and decision routes between ovd and the
* sequencer
.subckt ovd_routes VSS ST OVL
cst   ST    VSS 10f
covl  OVL   VSS 10f
.ends ovd_routes
