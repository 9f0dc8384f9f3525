# The header needs a ground

The header's interlock and gate drivers are logic on VDD, so the cell has a VSS port
after VDDP. Its ports are ACTB RETB PERB VDD VRET VDDM VDDP VSS.
