# ------------------------------------------------------------------------------
# forms.toml  device forms through extraction, one cell each
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["form_nmos_10u_2", "form_nmos_40u_4", "form_pmos_40u_4", "form_pmos_800u_80",
             "form_rppd_2u_26u4", "form_rppd_10u_0u5", "form_rppd_110u_0u5", "form_rppd_4u_0u51",
             "form_cmim_36u5", "form_cmim_4u", "form_cmim_11u5", "form_npn_4"]
layout    = "build/forms/{cell}.gds"
schematic = "tests/cases/forms/forms.sp"
