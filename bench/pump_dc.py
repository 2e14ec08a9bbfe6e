from bench import ngspice, pump, pump_measure


def main():
    corner = ngspice.Corner.from_env()
    dc = pump.dc_figures(corner)
    resistance, _ = pump.filter_values(corner)
    ngspice.report({
        "vcm_v": dc["vcm"],
        "icp_r_mv": dc["trim"][pump.LOOP_CODE] * resistance * 1e3,
        "icp_mismatch_pct": pump_measure.mismatch_pct(dc["up"], dc["net"]),
        "cpu_min": ngspice.cpu_minutes(),
    })


if __name__ == "__main__":
    main()
