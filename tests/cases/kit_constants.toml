# Pairs of values that ihp-gdsfactory 2.0.1 hard-codes and their counterparts in the kit, each row
# labelled by reading both sources. Package files are inside the installed package, kit files under
# $PDK_ROOT/ihp-sg13g2. A symbol is NAME at module level, SCOPE.NAME anywhere inside a class or
# function, FUNCTION(NAME) for a parameter default, or sums and products of these. Kit keys are
# dotted paths in JSON, SECTION.PARAM in a SPICE library, the layer name in the layer properties
# and a symbol in a Python file. Units: ohm/sq, um, 1 (a count) and layer (layer/datatype).
# zocal/kitconst.py reads it and writes doc/kit_constants.rst.

[package]
name = "ihp-gdsfactory"
version = "2.0.1"

[[value]]
group = "sheet resistances"
name = "rsil sheet resistance in the technology table"
unit = "ohm/sq"
package = { file = "ihp/tech.py", symbol = "TechIHP.rsil_sheet_res" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rsil" }

[[value]]
group = "sheet resistances"
name = "rppd sheet resistance in the technology table"
unit = "ohm/sq"
package = { file = "ihp/tech.py", symbol = "TechIHP.rppd_sheet_res" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rppd" }

[[value]]
group = "sheet resistances"
name = "rhigh sheet resistance in the technology table"
unit = "ohm/sq"
package = { file = "ihp/tech.py", symbol = "TechIHP.rhigh_sheet_res" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rhigh" }

[[value]]
group = "sheet resistances"
name = "rsil sheet resistance in the rsil cell"
unit = "ohm/sq"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.SHEET_RESISTANCE" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rsil" }

[[value]]
group = "sheet resistances"
name = "rppd sheet resistance in the rppd cell"
unit = "ohm/sq"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.SHEET_RESISTANCE" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rppd" }

[[value]]
group = "sheet resistances"
name = "rhigh sheet resistance in the rhigh cell"
unit = "ohm/sq"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.SHEET_RESISTANCE" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rhigh" }

[[value]]
group = "sheet resistances"
name = "rsil sheet resistance in the SAX model"
unit = "ohm/sq"
package = { file = "ihp/models/sax/constants.py", symbol = "RSH_RSIL" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rsil" }

[[value]]
group = "sheet resistances"
name = "rppd sheet resistance in the SAX model"
unit = "ohm/sq"
package = { file = "ihp/models/sax/constants.py", symbol = "RSH_RPPD" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rppd" }

[[value]]
group = "sheet resistances"
name = "rhigh sheet resistance in the SAX model"
unit = "ohm/sq"
package = { file = "ihp/models/sax/constants.py", symbol = "RSH_RHIGH" }
kit = { file = "libs.tech/ngspice/models/cornerRES.lib", key = "res_typ.rsh_rhigh" }

[[value]]
group = "resistor rules"
name = "rsil minimum width in the technology table"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rsil_min_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rsil_a" }

[[value]]
group = "resistor rules"
name = "rsil minimum width against the PyCell limit"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rsil_min_width" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.rsil_minW" }

[[value]]
group = "resistor rules"
name = "rsil minimum length in the technology table"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rsil_min_length" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rsil_f" }

[[value]]
group = "resistor rules"
name = "rsil minimum length against the PyCell limit"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rsil_min_length" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.rsil_minL" }

[[value]]
group = "resistor rules"
name = "rsil cell width floor"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.RSIL_MIN_DX" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rsil_a" }

[[value]]
group = "resistor rules"
name = "rsil cell length floor"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.RSIL_MIN_DY" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rsil_f" }

[[value]]
group = "resistor rules"
name = "rppd minimum width in the technology table"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rppd_min_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rppd_a" }

[[value]]
group = "resistor rules"
name = "rppd minimum width against the PyCell limit"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rppd_min_width" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.rppd_minW" }

[[value]]
group = "resistor rules"
name = "rppd minimum length in the technology table"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rppd_min_length" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rppd_e" }

[[value]]
group = "resistor rules"
name = "rppd minimum length against the PyCell limit"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rppd_min_length" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.rppd_minL" }

[[value]]
group = "resistor rules"
name = "rppd cell width floor"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.RPPD_MIN_DX" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rppd_a" }

[[value]]
group = "resistor rules"
name = "rppd cell length floor"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.RPPD_MIN_DY" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rppd_e" }

[[value]]
group = "resistor rules"
name = "rhigh minimum width in the technology table"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rhigh_min_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rhi_a" }

[[value]]
group = "resistor rules"
name = "rhigh minimum width against the PyCell limit"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rhigh_min_width" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.rhigh_minW" }

[[value]]
group = "resistor rules"
name = "rhigh minimum length in the technology table"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rhigh_min_length" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rhi_f" }

[[value]]
group = "resistor rules"
name = "rhigh minimum length against the PyCell limit"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.rhigh_min_length" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.rhigh_minL" }

[[value]]
group = "resistor rules"
name = "rhigh cell width floor"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.RHIGH_MIN_DX" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rhi_a" }

[[value]]
group = "resistor rules"
name = "rhigh cell length floor"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.RHIGH_MIN_DY" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rhi_f" }

[[value]]
group = "resistor rules"
name = "rsil EXTBlock enclosure of GatPoly"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.BLOCK_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rsil_e" }

[[value]]
group = "resistor rules"
name = "rppd pSD enclosure of GatPoly"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.BLOCK_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rppd_b" }

[[value]]
group = "resistor rules"
name = "rhigh pSD and nSD enclosure of GatPoly"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.BLOCK1_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rhi_c" }

[[value]]
group = "resistor rules"
name = "rsil RES space to Cont"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.GAT_DY - rsil.METAL_PAD_DY - rsil.GAT_METAL_MARGIN + rsil.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rsil_b" }

[[value]]
group = "resistor rules"
name = "rppd SalBlock space to Cont"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.GAT_DY - rppd.METAL_PAD_DY - rppd.GAT_METAL_MARGIN_DY + rppd.METAL_CONTACT_MARGIN_DY" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rppd_c" }

[[value]]
group = "resistor rules"
name = "rhigh SalBlock space to Cont"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.GAT_DY - rhigh.METAL_PAD_DY - rhigh.GAT_METAL_MARGIN + rhigh.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Rhi_d" }

[[value]]
group = "resistor rules"
name = "rsil ContBar width"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.METAL_PAD_DY - 2 * rsil.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_a" }

[[value]]
group = "resistor rules"
name = "rppd ContBar width"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.METAL_PAD_DY - 2 * rppd.METAL_CONTACT_MARGIN_DY" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_a" }

[[value]]
group = "resistor rules"
name = "rhigh ContBar width"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.METAL_PAD_DY - 2 * rhigh.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_a" }

[[value]]
group = "resistor rules"
name = "rsil GatPoly enclosure of ContBar"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.GAT_METAL_MARGIN + rsil.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_d" }

[[value]]
group = "resistor rules"
name = "rppd GatPoly enclosure of ContBar"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.GAT_METAL_MARGIN_DX + rppd.METAL_CONTACT_MARGIN_DX" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_d" }

[[value]]
group = "resistor rules"
name = "rhigh GatPoly enclosure of ContBar"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.GAT_METAL_MARGIN + rhigh.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_d" }

[[value]]
group = "resistor rules"
name = "rsil Metal1 enclosure of ContBar"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_h1" }

[[value]]
group = "resistor rules"
name = "rppd Metal1 enclosure of ContBar"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.METAL_CONTACT_MARGIN_DX" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_h1" }

[[value]]
group = "resistor rules"
name = "rhigh Metal1 enclosure of ContBar"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.METAL_CONTACT_MARGIN" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.CntB_h1" }

[[value]]
group = "resistor rules"
name = "rsil cell grid"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rsil.GRID" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.grid" }

[[value]]
group = "resistor rules"
name = "rppd cell grid"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rppd.GRID" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.grid" }

[[value]]
group = "resistor rules"
name = "rhigh cell grid"
unit = "um"
package = { file = "ihp/cells/resistors.py", symbol = "rhigh.GRID" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.grid" }

[[value]]
group = "contact, via and metal rules"
name = "grid"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.grid" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.grid" }

[[value]]
group = "contact, via and metal rules"
name = "Cont width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_size" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Cnt_a" }

[[value]]
group = "contact, via and metal rules"
name = "Cont space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Cnt_b" }

[[value]]
group = "contact, via and metal rules"
name = "Activ enclosure of Cont"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_enc_active" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Cnt_c" }

[[value]]
group = "contact, via and metal rules"
name = "GatPoly enclosure of Cont"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_enc_poly" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Cnt_d" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 enclosure of Cont"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_enc_metal" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.M1_c" }

[[value]]
group = "contact, via and metal rules"
name = "Cont space in a large array"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_b1" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Cnt_b1" }

[[value]]
group = "contact, via and metal rules"
name = "Via1 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_size" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_a" }

[[value]]
group = "contact, via and metal rules"
name = "Via1 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_b" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 enclosure of Via1"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_enc_metal" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_c" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal1_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.M1_a" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal1_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.M1_b" }

[[value]]
group = "contact, via and metal rules"
name = "Metal2 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal2_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_a" }

[[value]]
group = "contact, via and metal rules"
name = "Metal2 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal2_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_b" }

[[value]]
group = "contact, via and metal rules"
name = "Metal3 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal3_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_a" }

[[value]]
group = "contact, via and metal rules"
name = "Metal3 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal3_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_b" }

[[value]]
group = "contact, via and metal rules"
name = "Metal4 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal4_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_a" }

[[value]]
group = "contact, via and metal rules"
name = "Metal4 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal4_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_b" }

[[value]]
group = "contact, via and metal rules"
name = "Metal5 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal5_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_a" }

[[value]]
group = "contact, via and metal rules"
name = "Metal5 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.metal5_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mn_b" }

[[value]]
group = "contact, via and metal rules"
name = "TopMetal1 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.topmetal1_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.TM1_a" }

[[value]]
group = "contact, via and metal rules"
name = "TopMetal1 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.topmetal1_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.TM1_b" }

[[value]]
group = "contact, via and metal rules"
name = "TopMetal2 width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.topmetal2_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.TM2_a" }

[[value]]
group = "contact, via and metal rules"
name = "TopMetal2 space"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.topmetal2_spacing" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.TM2_b" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 enclosure of Cont in FET layout"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.m1_over" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.M1_c" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 endcap enclosure of Cont"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.m1_endcap" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.M1_c1" }

[[value]]
group = "contact, via and metal rules"
name = "Via1 width in RF layout"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_size_rf" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_a" }

[[value]]
group = "contact, via and metal rules"
name = "Via1 space in RF layout"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_spacing_narrow" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_b" }

[[value]]
group = "contact, via and metal rules"
name = "Via1 space in a large array in RF layout"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_spacing_wide" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_b1" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 enclosure of Via1 in RF layout"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_enc" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_c" }

[[value]]
group = "contact, via and metal rules"
name = "Metal1 endcap enclosure of Via1 in RF layout"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.via1_endcap" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_c1" }

[[value]]
group = "contact, via and metal rules"
name = "MIM minimum size"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.mim_min_size" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mim_a" }

[[value]]
group = "contact, via and metal rules"
name = "cmim minimum size"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cmim_min_size" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Mim_a" }

[[value]]
group = "contact, via and metal rules"
name = "rows and columns of a large Cont array"
unit = "1"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_b1_nr" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Cnt_b1_nr" }

[[value]]
group = "MOSFET rules"
name = "nmos minimum width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.nmos_min_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Act_a" }

[[value]]
group = "MOSFET rules"
name = "pmos minimum width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.pmos_min_width" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Act_a" }

[[value]]
group = "MOSFET rules"
name = "nmos minimum length"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.nmos_min_length" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Gat_a1" }

[[value]]
group = "MOSFET rules"
name = "pmos minimum length"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.pmos_min_length" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Gat_a2" }

[[value]]
group = "MOSFET rules"
name = "Cont on Activ space to GatPoly"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.cont_gate_dist" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Cnt_f" }

[[value]]
group = "MOSFET rules"
name = "GatPoly end cap over Activ"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.gatpoly_activ_over" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Gat_c" }

[[value]]
group = "MOSFET rules"
name = "GatPoly space to Activ"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.gat_d" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.Gat_d" }

[[value]]
group = "MOSFET rules"
name = "pSD enclosure of P+Activ in NWell"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.psd_activ_over" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.pSD_c" }

[[value]]
group = "MOSFET rules"
name = "pSD width"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.pSD_a" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.pSD_a" }

[[value]]
group = "MOSFET rules"
name = "pSD enclosure of a PFET gate"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.psd_gate_over_lv" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.pSD_i" }

[[value]]
group = "MOSFET rules"
name = "pSD enclosure of a thick-oxide PFET gate"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.psd_gate_over_hv" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.pSD_i1" }

[[value]]
group = "MOSFET rules"
name = "NWell enclosure of P+Activ"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.nw_activ_over_lv" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.NW_c" }

[[value]]
group = "MOSFET rules"
name = "NWell enclosure of thick-oxide P+Activ"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.nw_activ_over_hv" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.NW_c1" }

[[value]]
group = "MOSFET rules"
name = "ThickGateOx extension over Activ"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.tgo_activ" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.TGO_a" }

[[value]]
group = "MOSFET rules"
name = "ThickGateOx extension over GatPoly"
unit = "um"
package = { file = "ihp/tech.py", symbol = "TechIHP.tgo_gatpoly" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.TGO_c" }

[[value]]
group = "HBT"
name = "npn13G2 emitter pitch"
unit = "um"
package = { file = "ihp/cells/bjt_transistors.py", symbol = "npn13G2.stepX" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/ihp/npn13G2_code.py", key = "npn13G2.stepX" }

[[value]]
group = "HBT"
name = "npn13G2 Via1 width"
unit = "um"
package = { file = "ihp/cells/bjt_transistors.py", symbol = "npn13G2.via1_size" }
kit = { file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", key = "drc_rules.V1_a" }

[[value]]
group = "HBT"
# ihp-gdsfactory draws EmWind emitter_width wide (le = emitter_width) and emitter_length long. The PyCell
# technology file names the 0.07 um side of the window LE and the 0.9 um side WE, the reverse of the
# npn13G2 PyCell's own parameters (we 0.07u, le 0.9u), so the pairs follow the sizes.
name = "npn13G2 emitter window width"
unit = "um"
package = { file = "ihp/cells/bjt_transistors.py", symbol = "npn13G2(emitter_width)" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.npn13G2_maxLE" }

[[value]]
group = "HBT"
name = "npn13G2 emitter window length"
unit = "um"
package = { file = "ihp/cells/bjt_transistors.py", symbol = "npn13G2(emitter_length)" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.npn13G2_maxWE" }

[[value]]
group = "HBT"
name = "npn13G2 fewest emitters"
unit = "1"
package = { file = "ihp/tech.py", symbol = "TechIHP.npn_min_nx" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.npn13G2_minNX" }

[[value]]
group = "HBT"
name = "npn13G2 most emitters"
unit = "1"
package = { file = "ihp/tech.py", symbol = "TechIHP.npn_max_nx" }
kit = { file = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", key = "techParams.npn13G2_maxNX" }

[[value]]
group = "layers"
name = "PolyRes.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.PolyResdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "PolyRes.drawing" }

[[value]]
group = "layers"
name = "HeatRes.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.HeatResdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "HeatRes.drawing" }

[[value]]
group = "layers"
name = "RES.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.RESdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "RES.drawing" }

[[value]]
group = "layers"
name = "GatPoly.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.GatPolydrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "GatPoly.drawing" }

[[value]]
group = "layers"
name = "Cont.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Contdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Cont.drawing" }

[[value]]
group = "layers"
name = "Metal1.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Metal1drawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Metal1.drawing" }

[[value]]
group = "layers"
name = "Metal1.pin layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Metal1pin" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Metal1.pin" }

[[value]]
group = "layers"
name = "Via1.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Via1drawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Via1.drawing" }

[[value]]
group = "layers"
name = "Metal2.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Metal2drawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Metal2.drawing" }

[[value]]
group = "layers"
name = "Metal2.pin layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Metal2pin" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Metal2.pin" }

[[value]]
group = "layers"
name = "EXTBlock.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.EXTBlockdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "EXTBlock.drawing" }

[[value]]
group = "layers"
name = "SalBlock.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.SalBlockdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "SalBlock.drawing" }

[[value]]
group = "layers"
name = "pSD.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.pSDdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "pSD.drawing" }

[[value]]
group = "layers"
name = "nSD.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.nSDdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "nSD.drawing" }

[[value]]
group = "layers"
name = "nSD.block layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.nSDblock" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "nSD.block" }

[[value]]
group = "layers"
name = "Activ.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Activdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Activ.drawing" }

[[value]]
group = "layers"
name = "Activ.mask layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.Activmask" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "Activ.mask" }

[[value]]
group = "layers"
name = "EmWind.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.EmWinddrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "EmWind.drawing" }

[[value]]
group = "layers"
name = "TRANS.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.TRANSdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "TRANS.drawing" }

[[value]]
group = "layers"
name = "TEXT.drawing layer"
unit = "layer"
package = { file = "ihp/tech.py", symbol = "LayerMapIHP.TEXTdrawing" }
kit = { file = "libs.tech/klayout/tech/sg13g2.lyp", key = "TEXT.drawing" }
