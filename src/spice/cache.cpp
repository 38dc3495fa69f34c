// Result cache keyed by everything a run reads
#include "spice/cache.h"

#include "spice/runner.h"
#include "util/error.h"
#include "util/text.h"

#include <openssl/evp.h>

#include <atomic>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <memory>
#include <system_error>
#include <unistd.h>

namespace gupi::spice {

namespace fs = std::filesystem;

namespace {

class Digest {
public:
    Digest() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw Error("cannot start a SHA-256 digest");
    }

    void add(const std::string& bytes) {
        if (EVP_DigestUpdate(context_.get(), bytes.data(), bytes.size()) != 1)
            throw Error("cannot update a SHA-256 digest");
    }

    // Prefix each field with its label and length so that no two inputs run together.
    void add_field(const std::string& label, const std::string& bytes) {
        add(label + "\n" + std::to_string(bytes.size()) + "\n");
        add(bytes);
        add("\n");
    }

    std::string hex() {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned int length = 0;
        if (EVP_DigestFinal_ex(context_.get(), digest, &length) != 1)
            throw Error("cannot finish a SHA-256 digest");
        static const char digits[] = "0123456789abcdef";
        std::string text;
        for (unsigned int i = 0; i < length; ++i) {
            text += digits[digest[i] >> 4];
            text += digits[digest[i] & 15];
        }
        return text;
    }

private:
    std::unique_ptr<EVP_MD_CTX, void (*)(EVP_MD_CTX*)> context_;
};

bool is_key(const std::string& key) {
    if (key.size() != 64) return false;
    for (char c : key)
        if (!std::isxdigit(static_cast<unsigned char>(c)) || std::isupper(static_cast<unsigned char>(c)))
            return false;
    return true;
}

}  // namespace

std::string sha256_hex(const std::string& bytes) {
    Digest digest;
    digest.add(bytes);
    return digest.hex();
}

std::string cache_key(const std::string& deck_text, const std::string& deck_folder,
                      const Environment& environment, const std::string& ngspice_version) {
    Digest digest;
    digest.add_field("deck", deck_text);
    digest.add_field("spiceinit", read_file(environment.spiceinit_path));
    for (const std::string& path : deck_dependencies(deck_text, deck_folder, environment)) {
        digest.add_field("path", path);
        digest.add_field("content", read_file(path));
    }
    digest.add_field("pdk_root", environment.pdk_root);
    digest.add_field("pdk", environment.pdk);
    digest.add_field("ngspice", ngspice_version);
    return digest.hex();
}

std::string ngspice_version(const Environment& environment) {
    std::string output = capture_output({environment.ngspice, "-v"}, environment);
    for (const std::string& line : split(output, '\n')) {
        if (line.find("ngspice-") != std::string::npos) return trim(line);
    }
    throw Error("'" + environment.ngspice + " -v' printed no line with 'ngspice-'");
}

Cache::Cache(std::string root) : root_(std::move(root)) {}

std::string Cache::path_of(const std::string& key) const {
    if (!is_key(key)) throw Error("not a cache key: '" + key + "'");
    return (fs::path(root_) / key.substr(0, 2) / (key + ".txt")).string();
}

std::optional<std::string> Cache::load(const std::string& key) const {
    std::string path = path_of(key);
    if (!fs::is_regular_file(path)) return std::nullopt;
    return read_file(path);
}

void Cache::store(const std::string& key, const std::string& text) const {
    static std::atomic<unsigned long> counter{0};
    fs::path path = path_of(key);
    fs::create_directories(path.parent_path());
    // Name the temporary file by process and counter so parallel writers never share one
    fs::path temporary = path.parent_path() / ("." + key + "." + std::to_string(::getpid()) + "." +
                                               std::to_string(counter++) + ".tmp");
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        stream << text;
        stream.flush();
        if (!stream) {
            std::error_code ignored;
            fs::remove(temporary, ignored);
            throw Error("cannot write cache entry " + temporary.string());
        }
    }
    std::error_code error;
    fs::rename(temporary, path, error);
    if (error) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw Error("cannot store cache entry " + path.string() + ": " + error.message());
    }
}

}  // namespace gupi::spice
