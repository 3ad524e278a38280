// Estimate columns and the fitted range
#include "kit/kit.hpp"
#include "study/estimate.hpp"
#include "study/recovery.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace shiftlens;
using namespace shiftlens::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

using CsvRow = std::map<std::string, std::string>;

std::vector<std::string> split_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ',')) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

// Rows of an estimate CSV keyed by its header's column names
std::vector<CsvRow> read_csv(const std::string& text) {
    std::vector<CsvRow> rows;
    std::vector<std::string> header;
    std::stringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::vector<std::string> fields = split_fields(line);
        if (header.empty()) {
            header = fields;
            continue;
        }
        INFO("line: " << line);
        REQUIRE(fields.size() == header.size());
        CsvRow row;
        for (size_t k = 0; k < header.size(); ++k) row[header[k]] = fields[k];
        rows.push_back(row);
    }
    REQUIRE_FALSE(header.empty());
    return rows;
}

double number(const CsvRow& row, const std::string& column) {
    INFO("column " << column);
    REQUIRE(row.count(column) == 1);
    size_t used = 0;
    const std::string& text = row.at(column);
    double value = std::stod(text, &used);
    REQUIRE(used == text.size());
    return value;
}

}  // namespace

TEST_CASE("estimate columns of a synthetic die at (20, 0) by name", "[limits][estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    EstimateSet set = estimate_dies(kit, "tt", synthetic_results("limits"), die_at("n20", 20, 0), Typical::Simulated,
                                    default_solve_options());
    REQUIRE(set.dies.size() == 1);
    REQUIRE(set.missing == 0);

    // S in ps per mV is 160 stages times the cells' linear coefficients at zero shift:
    //   nand4_1: 160 * (0.05, 0.03) = (8, 4.8)
    //   nor3_1:  160 * (0.02, 0.07) = (3.2, 11.2)
    // dT at (20, 0) holds the quadratic terms there:
    //   nand4_1: 160 * (0.05 * 20 + 1e-4 * 20^2) = 160 * 1.04 = 166.4 ps
    //   nor3_1:  160 * (0.02 * 20) = 64 ps (its p^2 and n*p terms vanish at p = 0)
    // det S = 8 * 11.2 - 4.8 * 3.2 = 74.24, and S^-1 dT gives
    //   dVtn = (11.2 * 166.4 - 4.8 * 64) / 74.24 = 1556.48 / 74.24 = 608 / 29 = 20.9655 mV
    //   dVtp = (8 * 64 - 3.2 * 166.4) / 74.24 = -20.48 / 74.24 = -8 / 29 = -0.2759 mV
    // cond = ||S||inf * ||S^-1||inf = 14.4 * (16 / 74.24) = 90 / 29 = 3.1034
    const Estimate& estimate = set.dies[0].estimate;
    REQUIRE(estimate.first_order.size() == 2);
    CHECK(estimate.first_order(0) == Catch::Approx(608.0 / 29.0).margin(1e-6));
    CHECK(estimate.first_order(1) == Catch::Approx(-8.0 / 29.0).margin(1e-6));

    // Read the written CSV back by column name
    std::vector<CsvRow> rows = read_csv(estimate_csv(set, "synthetic die"));
    REQUIRE(rows.size() == 1);
    const CsvRow& row = rows[0];
    CHECK(row.at("die") == "n20");
    CHECK(row.at("status") == "ok");
    CHECK(number(row, "dvtn_mv") == Catch::Approx(20.0).margin(1e-4));
    CHECK(number(row, "dvtp_mv") == Catch::Approx(0.0).margin(1e-4));
    CHECK(number(row, "first_order_dvtn_mv") == Catch::Approx(608.0 / 29.0).margin(1e-4));
    CHECK(number(row, "first_order_dvtp_mv") == Catch::Approx(-8.0 / 29.0).margin(1e-4));
    CHECK(number(row, "condition") == Catch::Approx(90.0 / 29.0).margin(1e-4));
    CHECK(number(row, "iterations") >= 1);
    CHECK(number(row, "residual_nand4_1_ps") == Catch::Approx(0.0).margin(1e-4));
    CHECK(number(row, "residual_nor3_1_ps") == Catch::Approx(0.0).margin(1e-4));
}

TEST_CASE("default options estimate 49.5 mV and refuse 50.5 mV in each threshold", "[limits][estimate]") {
    struct Case {
        std::string die;
        double n_mv, p_mv;
        bool estimated;
        std::string parameter;
    };
    const std::vector<Case> cases = {
        {"n+49.5", 49.5, 0, true, "dVtn"},   {"n+50.5", 50.5, 0, false, "dVtn"},
        {"n-49.5", -49.5, 0, true, "dVtn"},  {"n-50.5", -50.5, 0, false, "dVtn"},
        {"p+49.5", 0, 49.5, true, "dVtp"},   {"p+50.5", 0, 50.5, false, "dVtp"},
        {"p-49.5", 0, -49.5, true, "dVtp"},  {"p-50.5", 0, -50.5, false, "dVtp"},
    };
    std::vector<PathDelay> delays;
    for (const Case& item : cases) {
        auto die = die_at(item.die, item.n_mv, item.p_mv);
        delays.insert(delays.end(), die.begin(), die.end());
    }

    Kit kit = load_kit("sky130", default_kits_dir());
    EstimateSet set =
        estimate_dies(kit, "tt", synthetic_results("limits"), delays, Typical::Simulated, default_solve_options());
    REQUIRE(set.dies.size() == cases.size());
    CHECK(set.missing == 4);

    for (size_t k = 0; k < cases.size(); ++k) {
        const Case& item = cases[k];
        const Estimate& estimate = set.dies[k].estimate;
        INFO("die " << set.dies[k].die << ": " << estimate.reason);
        REQUIRE(set.dies[k].die == item.die);
        CHECK(estimate.ok == item.estimated);
        REQUIRE(estimate.shift.size() == 2);
        CHECK(estimate.shift(0) == Catch::Approx(item.n_mv).margin(1e-6));
        CHECK(estimate.shift(1) == Catch::Approx(item.p_mv).margin(1e-6));
        if (!item.estimated) {
            CHECK_THAT(estimate.reason, ContainsSubstring(item.parameter + " = ") &&
                                            ContainsSubstring("0.5 mV outside the fitted range of +-50 mV"));
        }
    }
}
