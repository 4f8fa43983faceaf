"""Layout generation of lp1m and its two OTA cells (lp1m_ota1 and lp1m_ota2, both of the ota_fd template):
KLayout PCells as templates, laygo2 (or klayout.db) for placement and wires.

Kept free of imports beyond the standard library: the KLayout binary imports boxbiq.layout.plan and lp1m_plan.
"""
