// Stage files, Magic's netlists of wired stages, the per-unit fit and the comparison's figures
#include "deck/chain.hpp"
#include "netlist/netlist.hpp"
#include "source_dir.hpp"
#include "wire/extract.hpp"

#include "scratch.hpp"
#include "wire_tech_fixture.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <fstream>

using namespace shiftlens;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const fs::path cases = source_dir() / "tests" / "cases";

const Kit& sky130() {
    static const Kit kit = load_kit("sky130", default_kits_dir());
    return kit;
}

WireTech met1_tech() { return testing::sky130_small_tech(); }

std::string read(const fs::path& file) {
    std::ifstream in(file);
    REQUIRE(in);
    return std::string(std::istreambuf_iterator<char>(in), {});
}

void write(const fs::path& file, const std::string& text) {
    std::ofstream out(file);
    out << text;
}

// A stage as Magic writes it: an inverter's drains, the wire's two halves at WIRE, a receiver's gates
std::string hand_netlist(double half_near, double half_far, double wire_farad, bool swap_halves = false) {
    std::string text = "* stage written by hand\n.subckt stage_flat IN OUT VPWR_D VGND_D VPWR_R VGND_R\n";
    text += "X0 OUT WIRE.t3 VPWR_R VPWR_R sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
    text += "X1 WIRE.t1 IN VGND_D VSUBS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    text += "X2 OUT WIRE.t2 VGND_R VSUBS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    text += "X3 WIRE.t0 IN VPWR_D VPWR_D sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
    text += "R0 WIRE.t1 WIRE.n0 157.3\nR1 WIRE.n0 WIRE.t0 252.3\n";
    const std::string near = fmt::format("R2 WIRE WIRE.n0 {:.9g}\n", half_near);
    const std::string far = fmt::format("R3 WIRE WIRE.n1 {:.9g}\n", half_far);
    text += swap_halves ? far + near : near + far;
    text += "R4 WIRE.n1 WIRE.t2 158.3\nR5 WIRE.n1 WIRE.t3 230.6\n";
    text += fmt::format("C0 VPWR_D WIRE 0.14f\nC1 WIRE VSUBS {:.9g}f\nC2 WIRE.n0 VSUBS 0.15f\n", wire_farad * 1e15 - 0.14);
    text += ".ends\n";
    return text;
}

std::string stage_error(const std::string& text, const std::string& stage = "met1_w0.14_100") {
    try {
        const auto netlist = parse_stage_netlist(text, stage);
        stage_wire(netlist, stage, sky130().nmos);
    } catch (const StageError& error) {
        return error.what();
    }
    FAIL("the netlist was read but must fail");
    return "";
}

std::string stage_file_error(const std::string& layer_lines) {
    const fs::path folder = testing::scratch_folder("extract", "stage-file");
    const fs::path file = folder / "stages.toml";
    write(file, "kit = \"sky130\"\nmagicrc = \"sky130A/libs.tech/magic/sky130A.magicrc\"\n"
                "magic_tech = \"sky130A/libs.tech/magic/sky130A.tech\"\ndriver = \"inv_1\"\nreceiver = \"inv_1\"\n"
                "transition_ps = 100\n\n[[layer]]\nlayer = \"met1\"\nwidth_um = 0.14\n" +
                    layer_lines);
    try {
        read_stage_file(file, met1_tech(), sky130());
    } catch (const StageError& error) {
        return error.what();
    }
    FAIL("the stage file was read but must fail");
    return "";
}

Extraction extraction_of(const std::string& text, const std::string& stage, double length_um) {
    Extraction extraction;
    extraction.stage = Stage{stage, "met1", 0.14, length_um, false, false};
    extraction.netlist = text;
    extraction.parsed = parse_stage_netlist(text, stage);
    extraction.wire = stage_wire(extraction.parsed, stage, sky130().nmos);
    extraction.ok = true;
    return extraction;
}

}  // namespace

TEST_CASE("SPICE numbers with and without a scale suffix", "[extract]") {
    double value = 0;
    CHECK((spice_number("85.3f", value) && value == Approx(85.3e-15)));
    CHECK((spice_number("0", value) && value == 0));
    CHECK((spice_number("3meg", value) && value == Approx(3e6)));
    CHECK((spice_number("1.2U", value) && value == Approx(1.2e-6)));
    CHECK_FALSE(spice_number("ohm", value));
    CHECK_FALSE(spice_number("1x", value));
    CHECK_FALSE(spice_number("", value));
}

TEST_CASE("the fit recovers known per-unit R and C from hand-written netlists", "[extract]") {
    // 0.8929 ohm/um and 84.74 aF/um with 170 ohm and 1.2 fF at zero length
    const double ohm_per_um = 0.8929, farad_per_um = 84.74e-18, ohm_at_zero = 170, farad_at_zero = 1.2e-15;
    std::vector<double> lengths = {100, 400, 1600}, ohms, farads;
    for (double length : lengths) {
        const double ohm = ohm_per_um * length + ohm_at_zero;
        const auto netlist = parse_stage_netlist(hand_netlist(0.4 * ohm, 0.6 * ohm, farad_per_um * length + farad_at_zero),
                                                 fmt::format("met1_w0.14_{:g}", length));
        const auto wire = stage_wire(netlist, "met1", sky130().nmos);
        ohms.push_back(wire.ohm);
        farads.push_back(wire.farad);
    }
    const auto ohm = fit_line(lengths, ohms);
    const auto farad = fit_line(lengths, farads);
    CHECK(ohm.slope == Approx(ohm_per_um).epsilon(1e-9));
    CHECK(ohm.intercept == Approx(ohm_at_zero).epsilon(1e-7));
    CHECK(farad.slope == Approx(farad_per_um).epsilon(1e-6));
    CHECK(farad.intercept == Approx(farad_at_zero).epsilon(1e-4));
    CHECK(ohm.worst_residual < 1e-6);

    // A line through one length alone fails
    CHECK_THROWS_AS(fit_line({100, 100}, {1, 2}), StageError);
    CHECK_THROWS_AS(fit_line({100, 400}, {1}), StageError);
}

TEST_CASE("a netlist with a missing wire resistor fails naming the stage", "[extract]") {
    std::string text = hand_netlist(400, 600, 85e-15);
    text.erase(text.find("R3 WIRE WIRE.n1"), std::string("R3 WIRE WIRE.n1 600\n").size());
    const std::string error = stage_error(text);
    CHECK_THAT(error, ContainsSubstring("stage met1_w0.14_100"));
    CHECK_THAT(error, ContainsSubstring("has 1 resistors, not 2"));
}

TEST_CASE("the wire's ends are told apart by the devices whichever half comes first", "[extract]") {
    for (bool swap : {false, true}) {
        const auto netlist = parse_stage_netlist(hand_netlist(300, 700, 85e-15, swap), "met1_w0.14_1000");
        const auto wire = stage_wire(netlist, "met1_w0.14_1000", sky130().nmos);
        CHECK(wire.driver_end == "wire.n0");
        CHECK(wire.receiver_end == "wire.n1");
        CHECK(wire.probe == "wire.t2");
        CHECK(wire.ohm == Approx(1000));
        CHECK(wire.farad == Approx(85e-15));
    }

    // A receiver on the driver's side leaves the ends undecided
    std::string text = hand_netlist(300, 700, 85e-15);
    text.replace(text.find("R4 WIRE.n1 WIRE.t2"), std::string("R4 WIRE.n1 WIRE.t2").size(), "R4 WIRE.n0 WIRE.t2");
    text.replace(text.find("R5 WIRE.n1 WIRE.t3"), std::string("R5 WIRE.n1 WIRE.t3").size(), "R5 WIRE.n0 WIRE.t3");
    CHECK_THAT(stage_error(text), ContainsSubstring("not one driver's output and one receiver's input"));
}

TEST_CASE("a garbled or empty netlist fails naming the stage and line", "[extract]") {
    CHECK_THAT(stage_error("X0 OUT WIRE VPWR\n"), ContainsSubstring("stage met1_w0.14_100: netlist line 1"));
    CHECK_THAT(stage_error("* only\nR0 WIRE WIRE.n0 lots\n"), ContainsSubstring("netlist line 2"));
    CHECK_THAT(stage_error(".subckt stage_flat IN OUT\n.include other.sp\n"), ContainsSubstring("unexpected control line"));
    CHECK_THAT(stage_error("* no devices\n"), ContainsSubstring("holds no device"));
    CHECK_THAT(stage_error(hand_netlist(1, 1, 1e-15) + "R9 a b 1\n"), ContainsSubstring("an element after .ends"));
    std::string open = hand_netlist(1, 1, 1e-15);
    open.erase(open.find(".ends"));
    CHECK_THAT(stage_error(open), ContainsSubstring("has no .ends"));
}

TEST_CASE("a stage whose extraction is missing, empty, garbled or crashed fails with its name", "[extract]") {
    const fs::path folder = testing::scratch_folder("extract", "fake-magic");
    const std::vector<std::pair<std::string, std::string>> programs = {
        {"exit 0\n", "wrote no stage.spice"},
        {": > stage.spice\n", "wrote an empty stage.spice"},
        {"printf 'X0 OUT WIRE\\n' > stage.spice\n", "netlist line 1"},
        {"printf 'R0 WIRE WIRE.n0 1\\n' > stage.spice\n", "holds no device"},
        {"exit 3\n", "Magic failed (status 3)"},
        {"kill -SEGV $$\n", "Magic crashed on signal 11"},
    };
    const auto tech = met1_tech();
    StageFile file;
    file.kit = "sky130";
    file.magicrc = "sky130A/libs.tech/magic/sky130A.magicrc";
    file.magic_tech = "sky130A/libs.tech/magic/sky130A.tech";
    file.driver = file.receiver = "inv_1";
    int index = 0;
    for (const auto& [body, expected] : programs) {
        const fs::path program = folder / fmt::format("magic-{}.sh", ++index);
        write(program, "#!/bin/sh\n" + body);
        fs::permissions(program, fs::perms::owner_all);
        MagicSetup setup;
        setup.kit = &sky130();
        setup.file = &file;
        setup.magic_dir = default_magic_dir();
        setup.work_dir = folder / fmt::format("work-{}", index);
        setup.cache_dir = folder / "cache";
        setup.use_cache = false;
        setup.magic = program.string();
        const auto result = extract_stage(setup, Stage{"met1_w0.14_100", "met1", 0.14, 100, true, false}, "fake");
        CHECK_FALSE(result.ok);
        CHECK_THAT(result.error, ContainsSubstring("stage met1_w0.14_100"));
        CHECK_THAT(result.error, ContainsSubstring(expected));
    }
}

TEST_CASE("the fitted per-unit R and C of sky130 met1 against a hand calculation from Magic's netlists",
          "[extract]") {
    // The two resistors at WIRE in the extractions of 100 and 1600 um, as Magic wrote them
    const double ohm_100 = 53.9032 + 206.873, ohm_1600 = 723.545 + 876.515;
    const double hand_ohm_per_um = (ohm_1600 - ohm_100) / 1500;
    CHECK(hand_ohm_per_um == Approx(0.125 / 0.14).epsilon(1e-4));

    // The fit of the committed extractions at 100, 400 and 1600 um
    std::vector<Extraction> extractions;
    for (double length : {100.0, 400.0, 1600.0}) {
        const std::string name = fmt::format("met1_w0.14_{:g}", length);
        auto extraction = extraction_of(read(cases / "extracted" / ("sky130_" + name + ".spice")), name, length);
        extraction.stage.fit = true;
        extractions.push_back(extraction);
    }
    CHECK(extractions[0].wire.ohm == Approx(ohm_100));
    StageLayer layer{"met1", 0.14, {100, 400, 1600}, {250}, {}};
    const auto fit = fit_layer(layer, extractions, met1_tech());
    REQUIRE(fit.ok);
    CHECK(fit.ohm.slope == Approx(hand_ohm_per_um).epsilon(1e-4));

    // The capacitors at WIRE: 136.695 fF at 1600 um and 9.640 fF at 100 um give 84.70 aF/um
    CHECK(fit.farad.slope * 1e18 == Approx((136.695 - 9.640) / 1500 * 1000).epsilon(1e-3));
    CHECK(fit.tech_ohm_per_um == Approx(0.125 / 0.14));
    CHECK(fit.farad.slope / fit.tech_farad_per_um == Approx(1.0).margin(0.005));
}

TEST_CASE("a comparison length in the fit's lengths is refused", "[extract]") {
    CHECK_THAT(stage_file_error("fit_um = [100, 400]\nunseen_um = [400]\n"),
               ContainsSubstring("layer met1 at 0.14 um: 400 um is both a fit length and an unseen length"));
    CHECK_THAT(stage_file_error("fit_um = [100, 400]\nunseen_um = [250]\nlisted_um = [100]\n"),
               ContainsSubstring("100 um is both a fit length and a listed one"));
    CHECK_THAT(stage_file_error("fit_um = [100, 400]\nunseen_um = [250]\nlisted_um = [250]\n"),
               ContainsSubstring("250 um is both an unseen length and a listed one"));
    CHECK_THAT(stage_file_error("fit_um = [100]\nunseen_um = [250]\n"), ContainsSubstring("at least two lengths"));
    CHECK_THAT(stage_file_error("fit_um = [100, 100]\nunseen_um = [250]\n"), ContainsSubstring("gives 100 um twice"));
    CHECK_THAT(stage_file_error("fit_um = [100, -400]\nunseen_um = [250]\n"), ContainsSubstring("not a positive length"));
    CHECK_THAT(stage_file_error("fit_um = [100, 400]\n"), ContainsSubstring("missing key 'unseen_um'"));
    CHECK_THAT(stage_file_error("fit_um = [100, 400]\nunseen_um = [250]\nspacing_um = 1\n"),
               ContainsSubstring("unknown key 'spacing_um'"));
}

TEST_CASE("a stage file of another kit or a narrow wire is refused", "[extract]") {
    const fs::path folder = testing::scratch_folder("extract", "stage-kit");
    const std::string rest = "magicrc = \"sky130A/libs.tech/magic/sky130A.magicrc\"\n"
                             "magic_tech = \"sky130A/libs.tech/magic/sky130A.tech\"\ndriver = \"inv_1\"\n"
                             "receiver = \"inv_1\"\ntransition_ps = 100\n\n[[layer]]\nlayer = \"met1\"\n";
    write(folder / "nokit.toml", "kit = \"nokit\"\n" + rest + "width_um = 0.14\nfit_um = [1, 2]\nunseen_um = [3]\n");
    CHECK_THROWS_WITH(read_stage_file(folder / "nokit.toml", met1_tech(), sky130()),
                      ContainsSubstring("key 'kit' is nokit, but the run is on kit sky130"));
    write(folder / "narrow.toml", "kit = \"sky130\"\n" + rest + "width_um = 0.13\nfit_um = [1, 2]\nunseen_um = [3]\n");
    CHECK_THROWS_WITH(read_stage_file(folder / "narrow.toml", met1_tech(), sky130()),
                      ContainsSubstring("under the minimum width 0.14 um"));
    CHECK_THROWS_WITH(read_stage_file(folder / "missing.toml", met1_tech(), sky130()), ContainsSubstring("does not exist"));
}

TEST_CASE("the reduced netlist replaces the wire by a ladder of the given R and C", "[extract]") {
    const auto extraction = extraction_of(hand_netlist(400, 600, 85e-15), "met1_w0.14_1000", 1000);
    const std::string text = reduced_netlist(extraction, 900, 80e-15, 8);
    CHECK_THAT(text, ContainsSubstring("* replaced by the ladder: R2 WIRE WIRE.n0 400"));
    CHECK_THAT(text, ContainsSubstring("* replaced by the ladder: C1 WIRE VSUBS"));
    CHECK_THAT(text, ContainsSubstring("Rladder_0 wire.n0 wire_ladder_1 112.5\n"));
    CHECK_THAT(text, ContainsSubstring("Rladder_7 wire_ladder_7 wire.n1 112.5\n"));

    // Sum the ladder's capacitors
    const auto reduced = parse_stage_netlist(text, "reduced");
    double farad = 0, ohm = 0;
    for (const auto& capacitor : reduced.capacitors)
        if (capacitor.name.rfind("Cladder_", 0) == 0) farad += capacitor.value;
    for (const auto& resistor : reduced.resistors)
        if (resistor.name.rfind("Rladder_", 0) == 0) ohm += resistor.value;
    CHECK(farad == Approx(80e-15));
    CHECK(ohm == Approx(900));
    for (const auto& resistor : reduced.resistors) CHECK(resistor.a != "wire");
}

TEST_CASE("a capacitor on the label written in another case counts, and none stays beside the ladder", "[extract]") {
    // SPICE reads WIRE and wire as one node, so both capacitors are the wire's
    std::string text = hand_netlist(400, 600, 80e-15);
    text.insert(text.find(".ends"), "C9 wire VSUBS 5f\n");
    const auto extraction = extraction_of(text, "met1_w0.14_1000", 1000);
    CHECK(extraction.wire.farad == Approx(85e-15));
    const std::string reduced = reduced_netlist(extraction, 900, 85e-15, 8);
    CHECK_THAT(reduced, ContainsSubstring("* replaced by the ladder: C9 wire VSUBS 5f"));

    // A device on the label is refused
    auto on_label = extraction;
    on_label.parsed.devices[0].nodes[1] = "wire";
    CHECK_THROWS_WITH(reduced_netlist(on_label, 900, 85e-15, 8), ContainsSubstring("device X0 is on the wire's label node"));
}

TEST_CASE("a node without a DC path to a tied one fails the stage by name", "[extract]") {
    const auto extraction = extraction_of(read(cases / "extracted" / "sky130_met1_w0.14_250.spice"), "met1_w0.14_250", 250);
    StageFile file;
    file.kit = "sky130";
    file.transition_ps = 100;
    file.substrate = "VSUBS";
    const StageDeck deck{&extraction, {{"extracted", deck_netlist(extraction.parsed)}}, 22e-15};
    CHECK_NOTHROW(stages_job(sky130(), file, {deck}, "stage"));

    // Without the substrate tied, the nMOS bulks and the wire's capacitance float
    file.substrate.clear();
    CHECK_THROWS_WITH(stages_job(sky130(), file, {deck}, "stage"),
                      ContainsSubstring("stage met1_w0.14_250: node vsubs has no DC path"));
}

TEST_CASE("a fitted wire 1 % off the extracted one at an unseen length fails, either way", "[extract]") {
    for (double scale : {1.0101, 0.9899, 1.0099, 0.9901}) {
        Comparison comparison;
        comparison.extraction = extraction_of(hand_netlist(400, 600, 80e-15), "met1_w0.14_1000", 1000);
        comparison.wire_ohm = 1000 * scale;
        comparison.wire_farad = 80e-15;
        const bool misses = std::abs(comparison.fit_ohm_pct()) > fit_limit_pct;
        CHECK(misses == (std::abs(scale - 1) > 0.01));
        comparison.wire_ohm = 1000;
        comparison.wire_farad = 80e-15 * scale;
        CHECK((std::abs(comparison.fit_farad_pct()) > fit_limit_pct) == misses);
    }
}

TEST_CASE("a stage's cache key follows the cells' layouts and the kit's Magic files", "[extract]") {
    // Kits whose PDK roots are scratch folders with a magicrc, a tech file, an included file and a
    // layout. Files are hashed once a process, so each variant lies in a folder of its own.
    auto make_root = [](const std::string& name, const std::string& layout, const std::string& included) {
        const fs::path root = testing::scratch_folder("extract-cache-key", name);
        fs::create_directories(root / "magic");
        write(root / "magic" / "kit.magicrc", "tech load kit.tech\n");
        write(root / "magic" / "kit.tech", "tech\nend\n");
        write(root / "magic" / "kit-extract.tech", included);
        write(root / "inv_1.mag", layout);
        return root;
    };
    StageFile file;
    file.magicrc = "magic/kit.magicrc";
    file.magic_tech = "magic/kit.tech";
    file.layouts = {"inv_1.mag"};
    auto key = [&](const fs::path& root, const std::string& parameters, const std::string& version) {
        Kit kit = sky130();
        kit.pdk_root = root;
        MagicSetup setup;
        setup.kit = &kit;
        setup.file = &file;
        setup.magic_dir = default_magic_dir();
        return stage_cache_key(setup, parameters, version);
    };

    const fs::path original = make_root("original", "magic\n", "extract\nend\n");
    const std::string first = key(original, "set stage(length) 250\n", "8.3.629");
    CHECK(key(make_root("copy", "magic\n", "extract\nend\n"), "set stage(length) 250\n", "8.3.629") == first);
    CHECK(key(original, "set stage(length) 1000\n", "8.3.629") != first);
    CHECK(key(original, "set stage(length) 250\n", "8.3.630") != first);

    // A changed layout, or a changed file that the tech file includes, is a new key
    CHECK(key(make_root("layout", "magic\nrect 0 0 1 1\n", "extract\nend\n"), "set stage(length) 250\n", "8.3.629") != first);
    CHECK(key(make_root("included", "magic\n", "extract\n style ngspice\nend\n"), "set stage(length) 250\n", "8.3.629") !=
          first);
}

TEST_CASE("the figures keep the largest error in either order and leave listed stages out", "[extract]") {
    for (bool reverse : {false, true}) {
        ExtractedRun run;
        std::vector<Comparison> comparisons(3);
        const double fall[3] = {100, 100, 100};
        const double reduced[3] = {103, 96, 130};
        for (int k = 0; k < 3; ++k) {
            auto& comparison = comparisons[k];
            comparison.extraction.stage = Stage{fmt::format("stage_{}", k), "met1", 0.14, 250.0 * (k + 1), false, k == 2};
            comparison.ok = true;
            comparison.extracted = StageTimes{fall[k], 200, 50, 80};
            comparison.reduced = StageTimes{reduced[k], 200, 50, 80};
        }
        if (reverse) std::swap(comparisons[0], comparisons[1]);
        run.comparisons = comparisons;
        Comparison failed;
        failed.extraction.stage = Stage{"stage_failed", "met1", 0.14, 900, false, false};
        run.comparisons.push_back(failed);
        Extraction fit_failed;
        fit_failed.stage = Stage{"fit_failed", "met1", 0.14, 100, true, false};
        run.extractions.push_back(fit_failed);

        const auto figures = extracted_figures(run);
        CHECK(figures.delay.pct == Approx(4.0));
        CHECK(figures.delay.where == "stage_1 fall");
        CHECK(figures.slew.pct == Approx(0.0));
        CHECK(figures.without_result == 2);
        CHECK_THAT(extracted_lines(figures), ContainsSubstring("delay_error_pct = 4.0000\n"));
        CHECK_THAT(extracted_lines(figures), ContainsSubstring("stages_without_result = 2\n"));
    }
}

TEST_CASE("the extracted stage's fall delay and slew against the kit's inv_1 into the wire's capacitance", "[extract][ngspice]") {
    // 250 um of met1: 394.7 ohm is too little to shield the driver, so the kit's netlist of inv_1 into
    // a lumped load of the wire's capacitance and the receiver's gate must give nearly the same delay
    const Kit& kit = sky130();
    const auto extraction = extraction_of(read(cases / "extracted" / "sky130_met1_w0.14_250.spice"), "met1_w0.14_250", 250);
    StageFile file;
    file.kit = "sky130";
    file.transition_ps = 100;
    file.substrate = "VSUBS";
    const Job stage = stages_job(kit, file, {StageDeck{&extraction, {{"extracted", deck_netlist(extraction.parsed)}}, extraction.wire.farad}},
                                 "met1_w0.14_250");

    // Drive the kit's own inv_1 netlist into the lumped load
    const MonitorCell& inverter = kit.cell("inv_1");
    const auto library = SubcktLibrary::read(inverter.spice);
    const Subckt& cell = library.get(inverter.subckt);
    std::string call = "Xdriver";
    for (const auto& port : cell.ports) {
        if (port == inverter.ring_pin) call += " in";
        else if (port == inverter.output_pin) call += " out";
        else call += kit.supplies.at(port) == Tie::Vdd ? " vdd" : " 0";
    }
    const double input_farad = 2.4e-15;  // the kit's Liberty capacitance of inv_1's A, rounded
    Job lumped;
    lumped.name = "inv_1 into a lumped load";
    lumped.deck = fmt::format(
        "* inv_1 into the wire's capacitance\n.lib \"{}\" tt\n.temp 25\n.include \"{}\"\nVdd vdd 0 1.8\n"
        "Vin in 0 PWL(0 0 100p 0 266.667p 1.8)\n{} {}\nCload out 0 {:.6g}\n.tran 1p 2n 0 1p\n"
        ".meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1\n"
        ".meas tran fall_slew trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1\n"
        ".control\necho @@point 0\nrun\nquit\n.endc\n.end\n",
        kit.model_lib.string(), inverter.spice.string(), call, inverter.subckt, extraction.wire.farad + input_farad);
    lumped.spiceinit = kit_spiceinit(kit);
    lumped.measures = {"fall_delay", "fall_slew"};

    PoolOptions options;
    options.jobs = 2;
    options.use_cache = false;
    options.work_dir = testing::scratch_folder("extract", "stage-sim");
    Pool pool(options);
    const auto runs = pool.run({stage, lumped});
    REQUIRE(runs[0].ok);
    REQUIRE(runs[1].ok);
    const auto times = stage_times(runs[0].points[0], "extracted_0");
    const double lumped_fall = runs[1].points[0].at("fall_delay");
    const double lumped_slew = runs[1].points[0].at("fall_slew");
    INFO("fall delay " << times.fall_delay << " against " << lumped_fall << ", slew " << times.fall_slew << " against "
                       << lumped_slew);

    // Delay 124.9 against 123.3 ps and slew 112.5 against 107.7 ps, which the wire's resistance
    // slows; the receiver input's fall is about half its rise on inv_1, so a swapped edge misses by far
    CHECK(times.fall_delay == Approx(lumped_fall).epsilon(0.05));
    CHECK(times.fall_slew == Approx(lumped_slew).epsilon(0.10));
    CHECK(times.rise_delay > 1.5 * times.fall_delay);
    CHECK(times.rise_slew > 1.5 * times.fall_slew);
}

TEST_CASE("the pending list holds exactly the listed stages that miss a limit", "[extract]") {
    // A listed stage 0.01 % past the delay limit, and one 0.01 % within both limits
    auto listed = [](const std::string& name, double delay_pct, double slew_pct) {
        Comparison comparison;
        comparison.extraction.stage = Stage{name, "met1", 0.14, 2000, false, true};
        comparison.ok = true;
        comparison.extracted = StageTimes{100, 200, 50, 80};
        comparison.reduced = StageTimes{100 * (1 + delay_pct / 100), 200, 50 * (1 + slew_pct / 100), 80};
        return comparison;
    };
    const ExtractedLimits limits{5.0, 5.0};
    ExtractedRun run;
    run.kit = "sky130";
    run.comparisons = {listed("met1_w0.14_2000", 5.01, 0), listed("met3_w0.3_2000", 4.99, -4.99)};
    const std::string rows = "plan:magic:sky130:met1_w0.14_2000  misses\nplan:magic:sky130:met3_w0.3_2000  misses\n"
                             "plan:magic:sg13g2:Metal1_w0.16_2000  another kit's\n";
    auto mismatches = listed_mismatches(run, rows, limits);
    REQUIRE(mismatches.size() == 1);
    CHECK_THAT(mismatches[0], ContainsSubstring("met3_w0.3_2000 meets both limits"));

    // Just past the slew limit it misses, and its row stands
    run.comparisons[1] = listed("met3_w0.3_2000", 4.99, -5.01);
    CHECK(listed_mismatches(run, rows, limits).empty());

    // A row without its stage, and a stage without its row
    run.comparisons.pop_back();
    mismatches = listed_mismatches(run, rows, limits);
    REQUIRE(mismatches.size() == 1);
    CHECK_THAT(mismatches[0], ContainsSubstring("the row plan:magic:sky130:met3_w0.3_2000 names no listed stage"));
    mismatches = listed_mismatches(run, "plan:magic  not per stage\n", limits);
    REQUIRE(mismatches.size() == 1);
    CHECK_THAT(mismatches[0], ContainsSubstring("met1_w0.14_2000 has no row plan:magic:sky130:met1_w0.14_2000"));
}

TEST_CASE("the extracted limits are read from the specification's rows", "[extract]") {
    const auto limits = read_extracted_limits(source_dir() / "signoff" / "sky130.extracted.limits.toml");
    CHECK(limits.delay_pct == 5.0);
    CHECK(limits.slew_pct == 5.0);
    const fs::path folder = testing::scratch_folder("extract", "limits");
    write(folder / "no_slew.toml", "[[spec]]\nname = \"d\"\nfigure = \"extracted.delay_error_pct\"\nmax = 5.0\n");
    CHECK_THROWS_WITH(read_extracted_limits(folder / "no_slew.toml"), ContainsSubstring("no [[spec]] with a max"));
    write(folder / "garbled.toml", "[[spec]\n");
    CHECK_THROWS_AS(read_extracted_limits(folder / "garbled.toml"), StageError);
    CHECK_THROWS_AS(read_extracted_limits(folder / "missing.toml"), StageError);
}
