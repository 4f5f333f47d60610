* cdac, typed out by spice/cdac.tcl
.subckt cdac vdd vss out vrefp vrefn vcm top track sample b9 b8 b7 b6 b5 b4 b3 b2 b1 b0

* unit capacitors
xc9_0 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_1 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_2 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_3 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_4 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_5 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_6 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_7 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_8 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_9 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_10 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_11 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_12 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_13 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_14 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_15 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_16 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_17 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_18 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_19 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_20 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_21 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_22 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_23 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_24 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_25 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_26 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_27 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_28 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_29 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_30 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_31 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_32 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_33 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_34 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_35 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_36 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_37 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_38 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_39 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_40 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_41 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_42 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_43 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_44 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_45 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_46 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_47 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_48 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_49 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_50 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_51 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_52 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_53 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_54 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_55 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_56 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_57 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_58 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_59 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_60 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_61 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_62 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_63 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_64 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_65 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_66 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_67 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_68 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_69 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_70 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_71 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_72 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_73 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_74 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_75 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_76 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_77 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_78 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_79 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_80 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_81 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_82 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_83 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_84 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_85 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_86 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_87 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_88 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_89 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_90 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_91 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_92 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_93 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_94 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_95 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_96 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_97 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_98 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_99 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_100 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_101 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_102 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_103 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_104 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_105 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_106 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_107 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_108 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_109 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_110 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_111 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_112 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_113 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_114 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_115 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_116 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_117 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_118 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_119 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_120 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_121 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_122 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_123 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_124 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_125 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_126 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_127 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_128 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_129 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_130 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_131 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_132 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_133 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_134 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_135 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_136 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_137 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_138 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_139 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_140 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_141 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_142 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_143 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_144 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_145 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_146 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_147 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_148 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_149 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_150 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_151 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_152 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_153 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_154 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_155 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_156 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_157 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_158 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_159 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_160 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_161 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_162 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_163 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_164 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_165 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_166 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_167 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_168 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_169 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_170 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_171 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_172 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_173 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_174 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_175 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_176 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_177 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_178 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_179 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_180 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_181 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_182 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_183 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_184 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_185 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_186 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_187 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_188 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_189 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_190 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_191 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_192 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_193 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_194 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_195 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_196 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_197 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_198 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_199 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_200 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_201 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_202 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_203 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_204 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_205 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_206 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_207 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_208 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_209 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_210 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_211 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_212 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_213 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_214 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_215 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_216 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_217 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_218 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_219 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_220 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_221 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_222 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_223 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_224 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_225 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_226 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_227 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_228 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_229 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_230 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_231 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_232 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_233 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_234 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_235 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_236 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_237 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_238 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_239 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_240 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_241 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_242 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_243 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_244 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_245 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_246 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_247 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_248 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_249 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_250 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_251 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_252 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_253 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_254 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_255 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_256 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_257 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_258 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_259 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_260 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_261 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_262 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_263 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_264 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_265 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_266 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_267 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_268 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_269 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_270 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_271 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_272 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_273 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_274 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_275 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_276 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_277 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_278 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_279 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_280 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_281 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_282 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_283 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_284 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_285 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_286 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_287 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_288 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_289 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_290 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_291 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_292 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_293 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_294 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_295 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_296 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_297 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_298 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_299 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_300 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_301 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_302 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_303 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_304 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_305 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_306 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_307 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_308 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_309 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_310 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_311 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_312 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_313 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_314 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_315 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_316 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_317 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_318 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_319 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_320 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_321 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_322 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_323 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_324 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_325 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_326 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_327 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_328 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_329 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_330 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_331 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_332 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_333 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_334 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_335 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_336 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_337 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_338 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_339 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_340 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_341 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_342 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_343 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_344 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_345 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_346 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_347 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_348 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_349 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_350 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_351 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_352 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_353 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_354 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_355 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_356 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_357 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_358 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_359 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_360 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_361 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_362 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_363 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_364 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_365 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_366 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_367 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_368 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_369 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_370 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_371 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_372 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_373 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_374 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_375 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_376 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_377 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_378 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_379 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_380 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_381 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_382 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_383 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_384 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_385 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_386 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_387 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_388 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_389 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_390 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_391 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_392 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_393 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_394 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_395 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_396 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_397 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_398 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_399 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_400 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_401 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_402 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_403 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_404 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_405 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_406 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_407 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_408 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_409 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_410 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_411 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_412 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_413 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_414 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_415 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_416 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_417 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_418 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_419 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_420 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_421 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_422 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_423 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_424 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_425 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_426 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_427 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_428 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_429 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_430 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_431 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_432 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_433 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_434 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_435 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_436 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_437 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_438 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_439 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_440 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_441 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_442 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_443 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_444 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_445 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_446 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_447 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_448 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_449 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_450 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_451 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_452 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_453 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_454 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_455 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_456 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_457 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_458 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_459 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_460 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_461 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_462 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_463 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_464 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_465 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_466 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_467 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_468 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_469 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_470 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_471 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_472 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_473 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_474 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_475 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_476 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_477 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_478 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_479 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_480 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_481 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_482 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_483 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_484 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_485 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_486 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_487 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_488 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_489 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_490 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_491 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_492 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_493 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_494 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_495 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_496 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_497 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_498 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_499 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_500 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_501 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_502 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_503 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_504 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_505 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_506 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_507 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_508 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_509 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_510 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc9_511 top bot9 cap_cmim w=1.14u l=1.14u m=1
xc8_0 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_1 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_2 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_3 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_4 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_5 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_6 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_7 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_8 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_9 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_10 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_11 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_12 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_13 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_14 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_15 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_16 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_17 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_18 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_19 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_20 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_21 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_22 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_23 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_24 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_25 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_26 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_27 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_28 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_29 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_30 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_31 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_32 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_33 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_34 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_35 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_36 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_37 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_38 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_39 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_40 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_41 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_42 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_43 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_44 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_45 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_46 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_47 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_48 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_49 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_50 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_51 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_52 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_53 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_54 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_55 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_56 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_57 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_58 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_59 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_60 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_61 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_62 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_63 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_64 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_65 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_66 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_67 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_68 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_69 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_70 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_71 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_72 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_73 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_74 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_75 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_76 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_77 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_78 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_79 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_80 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_81 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_82 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_83 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_84 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_85 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_86 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_87 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_88 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_89 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_90 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_91 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_92 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_93 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_94 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_95 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_96 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_97 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_98 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_99 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_100 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_101 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_102 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_103 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_104 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_105 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_106 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_107 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_108 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_109 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_110 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_111 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_112 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_113 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_114 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_115 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_116 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_117 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_118 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_119 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_120 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_121 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_122 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_123 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_124 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_125 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_126 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_127 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_128 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_129 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_130 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_131 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_132 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_133 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_134 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_135 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_136 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_137 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_138 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_139 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_140 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_141 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_142 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_143 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_144 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_145 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_146 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_147 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_148 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_149 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_150 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_151 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_152 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_153 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_154 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_155 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_156 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_157 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_158 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_159 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_160 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_161 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_162 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_163 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_164 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_165 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_166 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_167 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_168 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_169 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_170 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_171 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_172 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_173 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_174 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_175 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_176 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_177 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_178 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_179 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_180 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_181 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_182 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_183 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_184 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_185 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_186 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_187 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_188 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_189 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_190 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_191 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_192 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_193 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_194 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_195 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_196 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_197 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_198 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_199 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_200 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_201 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_202 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_203 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_204 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_205 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_206 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_207 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_208 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_209 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_210 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_211 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_212 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_213 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_214 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_215 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_216 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_217 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_218 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_219 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_220 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_221 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_222 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_223 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_224 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_225 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_226 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_227 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_228 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_229 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_230 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_231 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_232 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_233 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_234 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_235 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_236 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_237 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_238 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_239 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_240 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_241 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_242 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_243 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_244 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_245 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_246 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_247 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_248 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_249 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_250 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_251 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_252 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_253 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_254 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc8_255 top bot8 cap_cmim w=1.14u l=1.14u m=1
xc7_0 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_1 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_2 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_3 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_4 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_5 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_6 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_7 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_8 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_9 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_10 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_11 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_12 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_13 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_14 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_15 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_16 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_17 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_18 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_19 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_20 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_21 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_22 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_23 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_24 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_25 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_26 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_27 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_28 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_29 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_30 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_31 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_32 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_33 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_34 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_35 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_36 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_37 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_38 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_39 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_40 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_41 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_42 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_43 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_44 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_45 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_46 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_47 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_48 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_49 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_50 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_51 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_52 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_53 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_54 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_55 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_56 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_57 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_58 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_59 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_60 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_61 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_62 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_63 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_64 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_65 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_66 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_67 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_68 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_69 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_70 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_71 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_72 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_73 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_74 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_75 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_76 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_77 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_78 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_79 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_80 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_81 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_82 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_83 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_84 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_85 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_86 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_87 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_88 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_89 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_90 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_91 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_92 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_93 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_94 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_95 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_96 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_97 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_98 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_99 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_100 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_101 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_102 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_103 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_104 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_105 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_106 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_107 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_108 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_109 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_110 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_111 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_112 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_113 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_114 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_115 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_116 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_117 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_118 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_119 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_120 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_121 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_122 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_123 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_124 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_125 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_126 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc7_127 top bot7 cap_cmim w=1.14u l=1.14u m=1
xc6_0 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_1 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_2 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_3 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_4 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_5 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_6 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_7 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_8 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_9 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_10 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_11 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_12 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_13 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_14 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_15 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_16 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_17 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_18 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_19 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_20 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_21 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_22 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_23 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_24 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_25 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_26 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_27 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_28 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_29 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_30 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_31 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_32 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_33 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_34 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_35 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_36 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_37 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_38 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_39 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_40 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_41 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_42 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_43 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_44 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_45 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_46 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_47 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_48 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_49 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_50 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_51 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_52 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_53 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_54 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_55 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_56 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_57 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_58 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_59 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_60 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_61 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_62 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc6_63 top bot6 cap_cmim w=1.14u l=1.14u m=1
xc5_0 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_1 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_2 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_3 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_4 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_5 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_6 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_7 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_8 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_9 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_10 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_11 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_12 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_13 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_14 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_15 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_16 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_17 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_18 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_19 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_20 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_21 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_22 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_23 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_24 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_25 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_26 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_27 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_28 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_29 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_30 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc5_31 top bot5 cap_cmim w=1.14u l=1.14u m=1
xc4_0 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_1 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_2 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_3 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_4 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_5 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_6 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_7 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_8 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_9 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_10 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_11 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_12 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_13 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_14 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc4_15 top bot4 cap_cmim w=1.14u l=1.14u m=1
xc3_0 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc3_1 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc3_2 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc3_3 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc3_4 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc3_5 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc3_6 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc3_7 top bot3 cap_cmim w=1.14u l=1.14u m=1
xc2_0 top bot2 cap_cmim w=1.14u l=1.14u m=1
xc2_1 top bot2 cap_cmim w=1.14u l=1.14u m=1
xc2_2 top bot2 cap_cmim w=1.14u l=1.14u m=1
xc2_3 top bot2 cap_cmim w=1.14u l=1.14u m=1
xc1_0 top bot1 cap_cmim w=1.14u l=1.14u m=1
xc1_1 top bot1 cap_cmim w=1.14u l=1.14u m=1
xc0_0 top bot0 cap_cmim w=1.14u l=1.14u m=1
xcdummy top vrefn cap_cmim w=1.14u l=1.14u m=1

* track switches and reference switches
xtrack9 vdd vss out bot9 track tgate wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u
xref9 vdd vss bot9 vrefp vrefn track b9 dac_switch wp=24u wn=10u ngp=6 ngn=3 wd=1u
xtrack8 vdd vss out bot8 track tgate wn=32u wp=64u l_n=0.3u l_p=0.13u ngn=8 ngp=16 wd=2u
xref8 vdd vss bot8 vrefp vrefn track b8 dac_switch wp=12u wn=5u ngp=3 ngn=2 wd=0.5u
xtrack7 vdd vss out bot7 track tgate wn=16u wp=32u l_n=0.3u l_p=0.13u ngn=4 ngp=8 wd=1u
xref7 vdd vss bot7 vrefp vrefn track b7 dac_switch wp=6u wn=2.5u ngp=2 ngn=1 wd=0.3u
xtrack6 vdd vss out bot6 track tgate wn=8u wp=16u l_n=0.3u l_p=0.13u ngn=2 ngp=4 wd=0.5u
xref6 vdd vss bot6 vrefp vrefn track b6 dac_switch wp=3u wn=1.25u ngp=1 ngn=1 wd=0.3u
xtrack5 vdd vss out bot5 track tgate wn=4u wp=8u l_n=0.3u l_p=0.13u ngn=1 ngp=2 wd=0.3u
xref5 vdd vss bot5 vrefp vrefn track b5 dac_switch wp=1.5u wn=0.63u ngp=1 ngn=1 wd=0.3u
xtrack4 vdd vss out bot4 track tgate wn=2u wp=4u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xref4 vdd vss bot4 vrefp vrefn track b4 dac_switch wp=0.75u wn=0.31u ngp=1 ngn=1 wd=0.3u
xtrack3 vdd vss out bot3 track tgate wn=1u wp=2u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xref3 vdd vss bot3 vrefp vrefn track b3 dac_switch wp=0.38u wn=0.16u ngp=1 ngn=1 wd=0.3u
xtrack2 vdd vss out bot2 track tgate wn=0.5u wp=1u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xref2 vdd vss bot2 vrefp vrefn track b2 dac_switch wp=0.19u wn=0.15u ngp=1 ngn=1 wd=0.3u
xtrack1 vdd vss out bot1 track tgate wn=0.25u wp=0.5u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xref1 vdd vss bot1 vrefp vrefn track b1 dac_switch wp=0.15u wn=0.15u ngp=1 ngn=1 wd=0.3u
xtrack0 vdd vss out bot0 track tgate wn=0.15u wp=0.3u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xref0 vdd vss bot0 vrefp vrefn track b0 dac_switch wp=0.15u wn=0.15u ngp=1 ngn=1 wd=0.3u

* top-plate switch: sample falls before track, so the charge is sampled on the bottom plates
xsample vdd vss top vcm sample tgate wn=16u wp=32u l_n=0.3u l_p=0.13u ngn=4 ngp=8 wd=1u

* wire estimates
cwire_out out vss 40f
cwire_top top vss 30f
cwire_bot9 bot9 vss 27.6f
cwire_bot8 bot8 vss 14.8f
cwire_bot7 bot7 vss 8.4f
cwire_bot6 bot6 vss 5.2f
cwire_bot5 bot5 vss 3.6f
cwire_bot4 bot4 vss 2.8f
cwire_bot3 bot3 vss 2.4f
cwire_bot2 bot2 vss 2.2f
cwire_bot1 bot1 vss 2.1f
cwire_bot0 bot0 vss 2.05f
.ends cdac
