* Trim code driver of the benches

* Bit k of the two's-complement code is floor(u/2^k) mod 2 with u = code + 128.
.subckt trim_code TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS code=0 high=3.3
.param u={code+128}
V6 B6 VSS {high*(floor(u/64)-2*floor(u/128))}
V5 B5 VSS {high*(floor(u/32)-2*floor(u/64))}
V4 B4 VSS {high*(floor(u/16)-2*floor(u/32))}
V3 B3 VSS {high*(floor(u/8)-2*floor(u/16))}
V2 B2 VSS {high*(floor(u/4)-2*floor(u/8))}
V1 B1 VSS {high*(floor(u/2)-2*floor(u/4))}
V0 B0 VSS {high*(u-2*floor(u/2))}
R6 B6 TRIM6 1k
R5 B5 TRIM5 1k
R4 B4 TRIM4 1k
R3 B3 TRIM3 1k
R2 B2 TRIM2 1k
R1 B1 TRIM1 1k
R0 B0 TRIM0 1k
.ends trim_code
