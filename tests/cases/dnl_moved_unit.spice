* cdac of MIM units with one unit moved from b7 to b0
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
X0 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X3 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X8 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X9 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X13 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X14 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X20 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X23 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X26 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X27 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X28 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X30 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X31 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X32 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X33 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X34 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X35 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X36 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X37 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X38 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X39 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X40 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X41 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X42 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X43 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X44 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X45 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X46 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X47 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X48 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X49 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X50 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X51 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X52 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X53 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X54 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X55 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X56 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X57 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X58 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X59 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X60 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X61 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X62 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X63 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X64 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X65 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X66 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X67 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X68 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X69 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X70 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X71 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X72 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X73 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X74 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X75 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X76 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X77 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X78 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X79 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X80 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X81 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X82 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X83 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X84 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X85 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X86 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X87 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X88 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X89 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X90 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X91 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X92 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X93 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X94 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X95 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X96 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X97 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X98 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X99 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X100 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X101 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X102 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X103 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X104 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X105 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X106 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X107 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X108 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X109 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X110 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X111 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X112 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X113 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X114 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X115 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X116 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X117 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X118 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X119 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X120 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X121 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X122 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X123 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X124 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X125 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X126 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X127 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X128 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X129 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X130 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X131 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X132 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X133 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X134 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X135 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X136 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X137 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X138 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X139 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X140 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X141 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X142 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X143 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X144 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X145 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X146 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X147 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X148 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X149 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X150 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X151 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X152 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X153 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X154 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X155 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X156 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X157 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X158 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X159 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X160 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X161 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X162 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X163 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X164 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X165 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X166 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X167 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X168 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X169 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X170 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X171 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X172 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X173 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X174 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X175 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X176 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X177 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X178 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X179 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X180 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X181 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X182 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X183 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X184 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X185 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X186 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X187 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X188 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X189 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X190 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X191 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X192 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X193 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X194 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X195 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X196 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X197 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X198 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X199 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X200 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X201 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X202 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X203 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X204 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X205 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X206 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X207 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X208 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X209 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X210 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X211 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X212 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X213 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X214 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X215 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X216 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X217 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X218 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X219 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X220 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X221 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X222 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X223 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X224 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X225 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X226 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X227 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X228 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X229 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X230 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X231 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X232 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X233 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X234 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X235 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X236 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X237 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X238 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X239 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X240 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X241 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X242 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X243 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X244 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X245 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X246 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X247 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X248 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X249 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X250 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X251 TOP BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X252 TOP BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X253 TOP BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X254 TOP BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X255 TOP BPT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X256 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X257 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X258 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X259 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X260 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X261 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X262 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X263 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X264 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X265 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X266 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X267 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X268 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X269 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X270 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X271 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X272 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X273 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X274 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X275 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X276 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X277 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X278 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X279 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X280 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X281 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X282 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X283 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X284 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X285 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X286 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X287 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X288 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X289 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X290 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X291 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X292 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X293 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X294 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X295 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X296 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X297 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X298 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X299 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X300 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X301 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X302 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X303 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X304 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X305 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X306 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X307 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X308 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X309 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X310 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X311 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X312 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X313 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X314 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X315 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X316 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X317 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X318 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X319 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X320 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X321 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X322 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X323 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X324 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X325 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X326 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X327 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X328 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X329 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X330 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X331 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X332 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X333 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X334 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X335 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X336 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X337 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X338 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X339 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X340 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X341 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X342 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X343 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X344 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X345 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X346 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X347 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X348 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X349 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X350 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X351 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X352 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X353 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X354 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X355 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X356 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X357 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X358 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X359 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X360 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X361 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X362 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X363 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X364 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X365 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X366 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X367 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X368 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X369 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X370 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X371 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X372 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X373 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X374 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X375 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X376 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X377 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X378 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X379 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X380 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X381 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X382 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X383 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X384 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X385 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X386 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X387 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cdac
