"""Layout generation of ota_fd and lp1m: KLayout PCells as templates, laygo2 (or klayout.db) for placement and wires.

Kept free of imports beyond the standard library: the KLayout binary imports boxbiq.layout.plan and lp1m_plan.
"""
