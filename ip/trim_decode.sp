* Trim decoder

.subckt trim_decode VDD VSS EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0

* The units count offset binary (c + 64), so only the sign bit is decoded
* the other way round: its 64 unit goes to IOUT while TRIM6 is low.
*
* A steering gate goes to ICB through a transmission gate and to VDD through
* a weak, long pull-up. The gate that goes to ICB therefore arrives first and
* the other crosses the midpoint a few ns later, so the two cascodes of a unit
* switch make-before-break and the unit's drain never floats.
*
* With EN low the pull-downs are open and each NAND holds its bit at 0, so a
* trim pin driven high or left floating draws only leakage. EN carries the
* gates of seven enable switches and seven NANDs, about 0.13 pF with the
* wiring.

* BIT 6, SIGN
XPD6 TRIM6 VDD PD6 VSS sg13_hv_nmos w=0.3u l=200u     ; at most 1 uA from a high pin at 3.6 V (0.86 uA at ff, -40 C), while an open pin on 0.2 pF still falls in 2.7 us at ss, 3.0 V, 125 C
XPE6 PD6 EN VSS VSS sg13_hv_nmos w=0.5u l=1u
XI6AN TB6 TRIM6 TN6 VSS sg13_hv_nmos w=1u l=0.5u
XI6EN TN6 EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XI6AP TB6 TRIM6 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI6EP TB6 EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XI6BN TD6 TB6 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI6BP TD6 TB6 VDD VDD sg13_hv_pmos w=2u l=0.5u
XGO6N GO6 TB6 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGO6P GO6 TD6 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGO6U GO6 TB6 VDD VDD sg13_hv_pmos w=0.5u l=4u        ; weak, for make-before-break
XGS6N GS6 TD6 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGS6P GS6 TB6 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGS6U GS6 TD6 VDD VDD sg13_hv_pmos w=0.5u l=4u

* BIT 5
XPD5 TRIM5 VDD PD5 VSS sg13_hv_nmos w=0.3u l=200u
XPE5 PD5 EN VSS VSS sg13_hv_nmos w=0.5u l=1u
XI5AN TB5 TRIM5 TN5 VSS sg13_hv_nmos w=1u l=0.5u
XI5EN TN5 EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XI5AP TB5 TRIM5 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI5EP TB5 EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XI5BN TD5 TB5 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI5BP TD5 TB5 VDD VDD sg13_hv_pmos w=2u l=0.5u
XGO5N GO5 TD5 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGO5P GO5 TB5 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGO5U GO5 TD5 VDD VDD sg13_hv_pmos w=0.5u l=4u
XGS5N GS5 TB5 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGS5P GS5 TD5 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGS5U GS5 TB5 VDD VDD sg13_hv_pmos w=0.5u l=4u

* BIT 4
XPD4 TRIM4 VDD PD4 VSS sg13_hv_nmos w=0.3u l=200u
XPE4 PD4 EN VSS VSS sg13_hv_nmos w=0.5u l=1u
XI4AN TB4 TRIM4 TN4 VSS sg13_hv_nmos w=1u l=0.5u
XI4EN TN4 EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XI4AP TB4 TRIM4 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI4EP TB4 EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XI4BN TD4 TB4 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI4BP TD4 TB4 VDD VDD sg13_hv_pmos w=2u l=0.5u
XGO4N GO4 TD4 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGO4P GO4 TB4 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGO4U GO4 TD4 VDD VDD sg13_hv_pmos w=0.5u l=4u
XGS4N GS4 TB4 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGS4P GS4 TD4 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGS4U GS4 TB4 VDD VDD sg13_hv_pmos w=0.5u l=4u

* BIT 3
XPD3 TRIM3 VDD PD3 VSS sg13_hv_nmos w=0.3u l=200u
XPE3 PD3 EN VSS VSS sg13_hv_nmos w=0.5u l=1u
XI3AN TB3 TRIM3 TN3 VSS sg13_hv_nmos w=1u l=0.5u
XI3EN TN3 EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XI3AP TB3 TRIM3 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI3EP TB3 EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XI3BN TD3 TB3 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI3BP TD3 TB3 VDD VDD sg13_hv_pmos w=2u l=0.5u
XGO3N GO3 TD3 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGO3P GO3 TB3 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGO3U GO3 TD3 VDD VDD sg13_hv_pmos w=0.5u l=4u
XGS3N GS3 TB3 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGS3P GS3 TD3 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGS3U GS3 TB3 VDD VDD sg13_hv_pmos w=0.5u l=4u

* BIT 2
XPD2 TRIM2 VDD PD2 VSS sg13_hv_nmos w=0.3u l=200u
XPE2 PD2 EN VSS VSS sg13_hv_nmos w=0.5u l=1u
XI2AN TB2 TRIM2 TN2 VSS sg13_hv_nmos w=1u l=0.5u
XI2EN TN2 EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XI2AP TB2 TRIM2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI2EP TB2 EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XI2BN TD2 TB2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI2BP TD2 TB2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XGO2N GO2 TD2 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGO2P GO2 TB2 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGO2U GO2 TD2 VDD VDD sg13_hv_pmos w=0.5u l=4u
XGS2N GS2 TB2 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGS2P GS2 TD2 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGS2U GS2 TB2 VDD VDD sg13_hv_pmos w=0.5u l=4u

* BIT 1
XPD1 TRIM1 VDD PD1 VSS sg13_hv_nmos w=0.3u l=200u
XPE1 PD1 EN VSS VSS sg13_hv_nmos w=0.5u l=1u
XI1AN TB1 TRIM1 TN1 VSS sg13_hv_nmos w=1u l=0.5u
XI1EN TN1 EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XI1AP TB1 TRIM1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI1EP TB1 EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XI1BN TD1 TB1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI1BP TD1 TB1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XGO1N GO1 TD1 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGO1P GO1 TB1 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGO1U GO1 TD1 VDD VDD sg13_hv_pmos w=0.5u l=4u
XGS1N GS1 TB1 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGS1P GS1 TD1 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGS1U GS1 TB1 VDD VDD sg13_hv_pmos w=0.5u l=4u

* BIT 0
XPD0 TRIM0 VDD PD0 VSS sg13_hv_nmos w=0.3u l=200u
XPE0 PD0 EN VSS VSS sg13_hv_nmos w=0.5u l=1u
XI0AN TB0 TRIM0 TN0 VSS sg13_hv_nmos w=1u l=0.5u
XI0EN TN0 EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XI0AP TB0 TRIM0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI0EP TB0 EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XI0BN TD0 TB0 VSS VSS sg13_hv_nmos w=1u l=0.5u
XI0BP TD0 TB0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XGO0N GO0 TD0 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGO0P GO0 TB0 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGO0U GO0 TD0 VDD VDD sg13_hv_pmos w=0.5u l=4u
XGS0N GS0 TB0 ICB VSS sg13_hv_nmos w=1u l=0.5u
XGS0P GS0 TD0 ICB VDD sg13_hv_pmos w=1u l=0.5u
XGS0U GS0 TB0 VDD VDD sg13_hv_pmos w=0.5u l=4u
.ends trim_decode
