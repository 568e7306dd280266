# 110. VIN drew over a milliampere with VDDA off

## 110.1 Failure

With VIN held at 1.0 V through 50 ohm and VDDA, VDDL and VREF at 0 V, the switches of commit c849834 (with Rin, Cint, the amplifier and the bias beside them, in the vin_unpowered bench less its well probes) drew 1.30 mA from VIN at typ, 0.85 mA at slow_cold and 1.92 mA at fast_hot. With VREF at 1.0 V it drew 1.05, 2.00 and 1.70 mA. Bringing VIN up before VDDA in a transient gave the same. The limit is 10 uA.

## 110.2 Cause

The PMOS of the VIN gate (XTIP) had its n-well on VDDA. Its p+ diffusion at VIN forward-biased that well into the dead supply, which then fed every other PMOS well on VDDA. Its gate came from logic on VDDA, so it sat at 0 V and the channel also passed VIN on to X. The reference tie's PMOS (XTRP) had the same well and gate, so VREF at 1.0 V reached X and VDDA the same way.

## 110.3 Fix

XTIP and XTRP were given wells of their own, each switched to the higher of its pin and VDDA by a pair of cross-gated 2 um PMOS (XWIA and XWIP, XWRA and XWRP). The inverters that drive their gates (XSIP and XSRP) now run from the same wells, so with VDDA off the gate sits at the pin and the channel is off. With VDDA on, the well and the gates are at VDDA as before, and vin_gate_ron and vin_gate_ron_change gave the same figures to the last digit.

The same bench then gave 0.023, 0.055 and 0.474 nA at typ, slow_cold and fast_hot (commit 9932501, schematic), now kept as the row vin_current_unpowered. The well follows VIN to within 1 uV with VDDA off, and sits at VDDA with VIN at 1.2 V.

## 110.4 Limit

While VIN is within a threshold of VDDA, neither well switch conducts and the well sags to about a junction drop below VIN. XTIP then conducts into the ground tie, so with the ground tie selected VIN draws 10 uA at 3.25 V with VDDA at 3.3 V (typ), 2.84 V at 3.0 V (slow_cold) and 3.55 V at 3.6 V (fast_hot). Before the change these points lay 0.33 to 0.51 V above VDDA. The input range ends at 1.2 V, so this sets only the absolute maximum rating. In power-down, with VIN held at 1.0 V while VDDA ramps up over 10 us and at 1.2 V while it ramps down, the well sags below the higher of VIN and VDDA by at most 299, 412 and 168 mV (typ, slow_cold, fast_hot) as VDDA passes VIN, and VIN draws at most 33, 46 and 24 nA.
