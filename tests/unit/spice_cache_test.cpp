// Dependency and cache tests
#include "spice/cache.h"
#include "spice/dependencies.h"

#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <unistd.h>

namespace gupi::spice {
namespace {

namespace fs = std::filesystem;

const std::string cases = std::string(GUPI_SOURCE_DIR) + "/tests/cases/spice";

// Make an empty folder of the test's own under the test temp folder.
fs::path fresh_folder(const std::string& name) {
    fs::path folder = fs::path(::testing::TempDir()) /
                      ("gupi_spice_" + name + "_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

Environment made_up_kit() {
    Environment environment;
    environment.pdk_root = cases + "/kits";
    environment.pdk = "nokit";
    environment.spiceinit_path = cases + "/kits/nokit/.spiceinit";
    return environment;
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
    return std::find(list.begin(), list.end(), item) != list.end();
}

bool any_ends_with(const std::vector<std::string>& list, const std::string& suffix) {
    return std::any_of(list.begin(), list.end(), [&](const std::string& item) { return ends_with(item, suffix); });
}

using gupi::testing::error_of;

TEST(SpiceDependencies, EnvironmentComesFromTheProcess) {
    Environment environment = environment_from_process();
    EXPECT_EQ(environment.pdk, "ihp-sg13g2");
    EXPECT_TRUE(ends_with(environment.spiceinit_path, "/ihp-sg13g2/libs.tech/ngspice/.spiceinit"));
    EXPECT_TRUE(fs::is_regular_file(environment.spiceinit_path));
}

TEST(SpiceDependencies, EnvironmentNeedsPdkRootAndTheKit) {
    std::string saved = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    ::unsetenv("PDK_ROOT");
    EXPECT_THROW(environment_from_process(), Error);
    ::setenv("PDK_ROOT", "", 1);
    EXPECT_THROW(environment_from_process(), Error);
    // Point at a folder that holds only the made-up kit
    ::setenv("PDK_ROOT", (cases + "/kits").c_str(), 1);
    EXPECT_THROW(environment_from_process(), Error);
    if (saved.empty()) {
        ::unsetenv("PDK_ROOT");
    } else {
        ::setenv("PDK_ROOT", saved.c_str(), 1);
    }
}

TEST(SpiceDependencies, SourcePathExpandsAndExtends) {
    Environment environment = made_up_kit();
    std::vector<std::string> folders = source_path(read_file(environment.spiceinit_path), environment);
    std::vector<std::string> expected{cases + "/kits/nokit/models", cases + "/kits/nokit/cells"};
    EXPECT_EQ(folders, expected);
}

TEST(SpiceDependencies, SourcePathRestartsWithoutItsOwnVariable) {
    Environment environment = made_up_kit();
    std::string text = "setcs sourcepath = ( $sourcepath /one )\nset sourcepath = ( /two $sourcepath /three )\n"
                       "set sourcepath = ( /four )\n";
    EXPECT_EQ(source_path(text, environment), std::vector<std::string>{"/four"});
    text = "setcs sourcepath = ( /one )\nsetcs sourcepath = ( /two $sourcepath /three )\n";
    EXPECT_EQ(source_path(text, environment), (std::vector<std::string>{"/two", "/one", "/three"}));
}

TEST(SpiceDependencies, SourcePathRejectsGarbledLines) {
    Environment environment = made_up_kit();
    EXPECT_THROW(source_path("setcs sourcepath = ( $HOME/models )\n", environment), Error);
    EXPECT_THROW(source_path("setcs sourcepath = /models\n", environment), Error);
    EXPECT_THROW(source_path("setcs sourcepath ( /models )\n", environment), Error);
}

TEST(SpiceDependencies, KitSourcePathAndOsdiFiles) {
    Environment environment = environment_from_process();
    std::string text = read_file(environment.spiceinit_path);
    std::string kit = environment.pdk_root + "/ihp-sg13g2";
    std::vector<std::string> folders = source_path(text, environment);
    EXPECT_TRUE(contains(folders, kit + "/libs.tech/ngspice/models"));
    EXPECT_TRUE(contains(folders, kit + "/libs.ref/sg13g2_stdcell/spice"));
    std::vector<std::string> osdi = osdi_files(text, environment);
    EXPECT_TRUE(contains(osdi, kit + "/libs.tech/ngspice/osdi/psp103.osdi"));
}

TEST(SpiceDependencies, OsdiLinesAcceptBothQuotes) {
    Environment environment = made_up_kit();
    std::vector<std::string> files =
        osdi_files("osdi '$PDK_ROOT/a.osdi'\n* osdi '/skipped.osdi'\nosdi \"/b.osdi\"\nosdi /c.osdi\n", environment);
    EXPECT_EQ(files, (std::vector<std::string>{cases + "/kits/a.osdi", "/b.osdi", "/c.osdi"}));
    EXPECT_THROW(osdi_files("osdi '/unbalanced.osdi\n", environment), Error);
}

TEST(SpiceDependencies, FollowsIncludesThroughTheMadeUpKit) {
    Environment environment = made_up_kit();
    std::vector<std::string> files =
        deck_dependencies(read_file(cases + "/decks/top.sp"), cases + "/decks", environment);
    std::string models = cases + "/kits/nokit/models/";
    std::vector<std::string> expected{cases + "/decks/local.inc",
                                      cases + "/kits/nokit/cells/cells.spice",
                                      models + "corner.lib",
                                      models + "device_mod.lib",
                                      models + "device_parm.lib",
                                      models + "device_slow.lib",
                                      cases + "/kits/nokit/osdi/device.osdi"};
    std::sort(expected.begin(), expected.end());
    EXPECT_EQ(files, expected);
}

TEST(SpiceDependencies, DeckFolderComesBeforeTheSourcePath) {
    Environment environment = made_up_kit();
    std::vector<std::string> files =
        deck_dependencies("* shadow\n.include cells.spice\n", cases + "/decks/shadow", environment);
    EXPECT_TRUE(contains(files, cases + "/decks/shadow/cells.spice"));
    EXPECT_FALSE(contains(files, cases + "/kits/nokit/cells/cells.spice"));
}

TEST(SpiceDependencies, MissingFileNamesTheDeckLine) {
    Environment environment = made_up_kit();
    std::string message = error_of([&] {
        deck_dependencies("* missing\n.include absent_model.lib\n", cases + "/decks", environment);
    });
    EXPECT_NE(message.find("deck:2"), std::string::npos) << message;
    EXPECT_NE(message.find(".include absent_model.lib"), std::string::npos) << message;
}

TEST(SpiceDependencies, MissingOsdiFileFails) {
    fs::path folder = fresh_folder("missing_osdi");
    Environment environment = made_up_kit();
    environment.spiceinit_path = (folder / ".spiceinit").string();
    write_file(environment.spiceinit_path, "osdi '$PDK_ROOT/$PDK/osdi/absent.osdi'\n");
    EXPECT_THROW(deck_dependencies("* deck\n", folder.string(), environment), Error);
    fs::remove_all(folder);
}

TEST(SpiceDependencies, KitCornerListsModelsAndOsdi) {
    Environment environment = environment_from_process();
    fs::path folder = fresh_folder("kit_corner");
    std::vector<std::string> files =
        deck_dependencies("* kit corner\n.lib cornerMOSlv.lib mos_tt\n", folder.string(), environment);
    EXPECT_TRUE(any_ends_with(files, "/libs.tech/ngspice/models/cornerMOSlv.lib"));
    EXPECT_TRUE(any_ends_with(files, "/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"));
    EXPECT_TRUE(any_ends_with(files, "/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"));
    EXPECT_TRUE(any_ends_with(files, "/libs.tech/ngspice/osdi/psp103.osdi"));
    EXPECT_TRUE(std::is_sorted(files.begin(), files.end()));
    EXPECT_EQ(std::adjacent_find(files.begin(), files.end()), files.end());
    fs::remove_all(folder);
}

TEST(SpiceCache, Sha256KnownVectors) {
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(SpiceCache, StoresAndLoadsWithoutLeftovers) {
    fs::path folder = fresh_folder("cache_store");
    Cache cache((folder / "cache").string());
    std::string key = sha256_hex("entry");
    EXPECT_FALSE(cache.load(key).has_value());
    cache.store(key, "delay = 1e-11\n");
    ASSERT_TRUE(cache.load(key).has_value());
    EXPECT_EQ(*cache.load(key), "delay = 1e-11\n");
    cache.store(key, "delay = 2e-11\n");
    EXPECT_EQ(*cache.load(key), "delay = 2e-11\n");
    // Leave only the entry itself
    int files = 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder / "cache"))
        if (entry.is_regular_file()) ++files;
    EXPECT_EQ(files, 1);
    EXPECT_FALSE(cache.load(sha256_hex("other")).has_value());
    fs::remove_all(folder);
}

TEST(SpiceCache, RejectsMalformedKeys) {
    fs::path folder = fresh_folder("cache_keys");
    Cache cache((folder / "cache").string());
    EXPECT_THROW(cache.load("../escape"), Error);
    EXPECT_THROW(cache.store("", "x"), Error);
    EXPECT_THROW(cache.load(sha256_hex("a").substr(1)), Error);
    EXPECT_THROW(cache.load(sha256_hex("a") + "0"), Error);
    std::string upper = sha256_hex("a");
    for (char& c : upper) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    EXPECT_THROW(cache.load(upper), Error);
    EXPECT_FALSE(fs::exists(folder / "cache"));
    fs::remove_all(folder);
}

TEST(SpiceCache, NgspiceVersionHasItsName) {
    std::string version = ngspice_version(environment_from_process());
    EXPECT_NE(version.find("ngspice-"), std::string::npos) << version;
}

TEST(SpiceCache, MissingNgspiceFails) {
    Environment environment = environment_from_process();
    environment.ngspice = "gupi-absent-simulator";
    EXPECT_THROW(ngspice_version(environment), Error);
    environment.ngspice = "true";
    EXPECT_THROW(ngspice_version(environment), Error);
}

TEST(SpiceCache, KeyFollowsEveryModelByte) {
    Environment kit = environment_from_process();
    fs::path folder = fresh_folder("cache_key");
    fs::path models = folder / "models";
    fs::copy(kit.pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models", models, fs::copy_options::recursive);

    // Point a .spiceinit at the copied models
    Environment environment = kit;
    environment.spiceinit_path = (folder / ".spiceinit").string();
    write_file(environment.spiceinit_path,
               "setcs sourcepath = ( $sourcepath " + models.string() + " )\n"
               "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n");
    fs::path deck_folder = folder / "deck";
    fs::create_directories(deck_folder);
    std::string deck = "* key probe\n.lib cornerMOSlv.lib mos_tt\n";

    std::vector<std::string> files = deck_dependencies(deck, deck_folder.string(), environment);
    fs::path parameters = models / "sg13g2_moslv_parm.lib";
    EXPECT_TRUE(contains(files, parameters.string()));

    std::string first = cache_key(deck, deck_folder.string(), environment, "ngspice-45");
    EXPECT_EQ(first.size(), 64u);
    EXPECT_EQ(cache_key(deck, deck_folder.string(), environment, "ngspice-45"), first);

    // Change one byte of the copied parameters
    std::string original = read_file(parameters.string());
    std::string changed = original;
    size_t position = changed.find_first_of("0123456789");
    ASSERT_NE(position, std::string::npos);
    changed[position] = changed[position] == '9' ? '8' : static_cast<char>(changed[position] + 1);
    write_file(parameters.string(), changed);
    EXPECT_NE(cache_key(deck, deck_folder.string(), environment, "ngspice-45"), first);
    write_file(parameters.string(), original);
    EXPECT_EQ(cache_key(deck, deck_folder.string(), environment, "ngspice-45"), first);

    // Change the deck, the version and PDK in turn
    EXPECT_NE(cache_key(deck + "* more\n", deck_folder.string(), environment, "ngspice-45"), first);
    EXPECT_NE(cache_key(deck, deck_folder.string(), environment, "ngspice-44"), first);
    Environment other = environment;
    other.pdk_root = folder.string();
    other.pdk = "nokit";
    write_file(environment.spiceinit_path, "setcs sourcepath = ( $sourcepath " + models.string() + " )\n");
    std::string without_osdi = cache_key(deck, deck_folder.string(), environment, "ngspice-45");
    EXPECT_NE(without_osdi, first);
    EXPECT_NE(cache_key(deck, deck_folder.string(), other, "ngspice-45"), without_osdi);

    // Fail on a deck that opens a missing file
    EXPECT_THROW(cache_key("* bad\n.include absent.lib\n", deck_folder.string(), environment, "ngspice-45"), Error);
    fs::remove_all(folder);
}

}  // namespace
}  // namespace gupi::spice
