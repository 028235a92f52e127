#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <stdexcept>
#include <string>

#include "spice/cache.h"
#include "spice/hash.h"
#include "spice/template.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace pecan;

namespace {

using pecan::test_support::TempDir;


const std::string deck = "rc\nR1 a 0 1k\n.end\n";

}  // namespace

TEST(SpiceCache, KeyIsSha256OfDeck) {
  TempDir temp;
  Cache cache(temp.path.string());
  EXPECT_EQ(cache.key(deck), sha256_hex(deck));
}

TEST(SpiceCache, HitForSameDeck) {
  TempDir temp;
  Cache cache((temp.path / "cache").string());
  EXPECT_FALSE(cache.lookup(deck));
  cache.store(deck, "DELAY 1 2e-11\n");
  auto hit = cache.lookup(deck);
  ASSERT_TRUE(hit);
  EXPECT_EQ(*hit, "DELAY 1 2e-11\n");
  EXPECT_EQ(read_text_file((temp.path / "cache" / (cache.key(deck) + ".deck")).string()), deck);
}

TEST(SpiceCache, NoHitForChangedDeck) {
  TempDir temp;
  Cache cache(temp.path.string());
  cache.store(deck, "out\n");
  EXPECT_FALSE(cache.lookup(deck + " "));
  EXPECT_FALSE(cache.lookup("rc\nR1 a 0 2k\n.end\n"));
}

// A different .deck stored under the new deck's key stands for a collision
// or a damaged entry.
TEST(SpiceCache, NoHitWhenStoredDeckDiffersUnderSameKey) {
  TempDir temp;
  Cache cache(temp.path.string());
  std::string key = cache.key(deck);
  write_text_file((temp.path / (key + ".deck")).string(), "other\nR1 a 0 5k\n.end\n");
  write_text_file((temp.path / (key + ".out")).string(), "DELAY 1 9e-9\n");
  EXPECT_FALSE(cache.lookup(deck));

  cache.store(deck, "DELAY 1 2e-11\n");
  ASSERT_TRUE(cache.lookup(deck));
  EXPECT_EQ(*cache.lookup(deck), "DELAY 1 2e-11\n");
}

TEST(SpiceCache, NoHitWithoutStoredOutput) {
  TempDir temp;
  Cache cache(temp.path.string());
  write_text_file((temp.path / (cache.key(deck) + ".deck")).string(), deck);
  EXPECT_FALSE(cache.lookup(deck));
}

TEST(SpiceCache, StoreLeavesNoTemporaryFiles) {
  TempDir temp;
  Cache cache(temp.path.string());
  cache.store(deck, "a\n");
  cache.store(deck, "b\n");
  int files = 0;
  for (const auto &entry : fs::directory_iterator(temp.path)) {
    ++files;
    std::string name = entry.path().filename().string();
    EXPECT_TRUE(name == cache.key(deck) + ".deck" || name == cache.key(deck) + ".out") << name;
  }
  EXPECT_EQ(files, 2);
  EXPECT_EQ(*cache.lookup(deck), "b\n");
}

TEST(SpiceCache, StoreIntoUnwritableFolderThrows) {
  TempDir temp;
  write_text_file((temp.path / "blocker").string(), "x");
  Cache cache((temp.path / "blocker" / "cache").string());
  try {
    cache.store(deck, "out");
    FAIL() << "store under a file did not throw";
  } catch (const std::runtime_error &error) {
    EXPECT_NE(std::string(error.what()).find("blocker"), std::string::npos) << error.what();
  }
}

TEST(SpiceCache, UnreadableStoredDeckThrows) {
  TempDir temp;
  Cache cache(temp.path.string());
  fs::create_directories(temp.path / (cache.key(deck) + ".deck"));
  EXPECT_THROW(cache.lookup(deck), std::runtime_error);
}
